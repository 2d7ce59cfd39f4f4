* Written by scripts/write_stimuli.py for bench/standby.sp; edit the script, not this file.
* BENCH FUSES
Rfuse0 FUSE0 0 200
Rfuse1 FUSE1 0 10000
Rfuse2 FUSE2 0 200
Rfuse3 FUSE3 0 10000
Rfuse4 FUSE4 0 200
Rfuse5 FUSE5 0 10000
Rfuse6 FUSE6 0 200
Rfuse7 FUSE7 0 10000
Rfuse8 FUSE8 0 200
Rfuse9 FUSE9 0 10000
Rfuse10 FUSE10 0 200
Rfuse11 FUSE11 0 10000
Rfuse12 FUSE12 0 200
Rfuse13 FUSE13 0 10000
Rfuse14 FUSE14 0 200
Rfuse15 FUSE15 0 10000
Rfuse16 FUSE16 0 10000
Rfuse17 FUSE17 0 200
Rfuse18 FUSE18 0 10000
Rfuse19 FUSE19 0 200
Rfuse20 FUSE20 0 10000
Rfuse21 FUSE21 0 200
Rfuse22 FUSE22 0 10000
Rfuse23 FUSE23 0 200
Rfuse24 FUSE24 0 10000
Rfuse25 FUSE25 0 200
Rfuse26 FUSE26 0 10000
Rfuse27 FUSE27 0 200
Rfuse28 FUSE28 0 10000
Rfuse29 FUSE29 0 200
Rfuse30 FUSE30 0 10000
Rfuse31 FUSE31 0 200
Rfuse32 FUSE32 0 200
Rfuse33 FUSE33 0 10000
Rfuse34 FUSE34 0 200
Rfuse35 FUSE35 0 10000
Rfuse36 FUSE36 0 200
Rfuse37 FUSE37 0 10000
Rfuse38 FUSE38 0 200
Rfuse39 FUSE39 0 10000
Rfuse40 FUSE40 0 200
Rfuse41 FUSE41 0 10000
Rfuse42 FUSE42 0 200
Rfuse43 FUSE43 0 10000
Rfuse44 FUSE44 0 200
Rfuse45 FUSE45 0 10000
Rfuse46 FUSE46 0 200
Rfuse47 FUSE47 0 10000
Rfuse48 FUSE48 0 10000
Rfuse49 FUSE49 0 200
Rfuse50 FUSE50 0 10000
Rfuse51 FUSE51 0 200
Rfuse52 FUSE52 0 10000
Rfuse53 FUSE53 0 200
Rfuse54 FUSE54 0 10000
Rfuse55 FUSE55 0 200
Rfuse56 FUSE56 0 10000
Rfuse57 FUSE57 0 200
Rfuse58 FUSE58 0 10000
Rfuse59 FUSE59 0 200
Rfuse60 FUSE60 0 10000
Rfuse61 FUSE61 0 200
Rfuse62 FUSE62 0 10000
Rfuse63 FUSE63 0 200
