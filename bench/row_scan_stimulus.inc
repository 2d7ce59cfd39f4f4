* Written by scripts/write_stimuli.py for bench/row_scan.sp; edit the script, not this file.
* BENCH FUSES
Rfuse0 FUSE0 0 10000
Rfuse1 FUSE1 0 50
Rfuse2 FUSE2 0 17782.8
Rfuse3 FUSE3 0 71.4286
Rfuse4 FUSE4 0 31622.8
Rfuse5 FUSE5 0 1000
Rfuse6 FUSE6 0 114.286
Rfuse7 FUSE7 0 135.714
Rfuse8 FUSE8 0 157.143
Rfuse9 FUSE9 0 178.571
Rfuse10 FUSE10 0 56234.1
Rfuse11 FUSE11 0 100000
Rfuse12 FUSE12 0 2500
Rfuse13 FUSE13 0 316228
Rfuse14 FUSE14 0 562341
Rfuse15 FUSE15 0 200
Rfuse16 FUSE16 0 50
Rfuse17 FUSE17 0 1e+06
Rfuse18 FUSE18 0 71.4286
Rfuse19 FUSE19 0 10000
Rfuse20 FUSE20 0 92.8571
Rfuse21 FUSE21 0 114.286
Rfuse22 FUSE22 0 17782.8
Rfuse23 FUSE23 0 135.714
Rfuse24 FUSE24 0 31622.8
Rfuse25 FUSE25 0 56234.1
Rfuse26 FUSE26 0 100000
Rfuse27 FUSE27 0 177828
Rfuse28 FUSE28 0 316228
Rfuse29 FUSE29 0 562341
Rfuse30 FUSE30 0 1e+06
Rfuse31 FUSE31 0 157.143
Rfuse32 FUSE32 0 10000
Rfuse33 FUSE33 0 178.571
Rfuse34 FUSE34 0 200
Rfuse35 FUSE35 0 17782.8
Rfuse36 FUSE36 0 31622.8
Rfuse37 FUSE37 0 56234.1
Rfuse38 FUSE38 0 50
Rfuse39 FUSE39 0 100000
Rfuse40 FUSE40 0 177828
Rfuse41 FUSE41 0 71.4286
Rfuse42 FUSE42 0 92.8571
Rfuse43 FUSE43 0 316228
Rfuse44 FUSE44 0 562341
Rfuse45 FUSE45 0 1e+06
Rfuse46 FUSE46 0 10000
Rfuse47 FUSE47 0 114.286
Rfuse48 FUSE48 0 17782.8
Rfuse49 FUSE49 0 31622.8
Rfuse50 FUSE50 0 56234.1
Rfuse51 FUSE51 0 135.714
Rfuse52 FUSE52 0 100000
Rfuse53 FUSE53 0 177828
Rfuse54 FUSE54 0 157.143
Rfuse55 FUSE55 0 178.571
Rfuse56 FUSE56 0 200
Rfuse57 FUSE57 0 316228
Rfuse58 FUSE58 0 562341
Rfuse59 FUSE59 0 1e+06
Rfuse60 FUSE60 0 10000
Rfuse61 FUSE61 0 50
Rfuse62 FUSE62 0 71.4286
Rfuse63 FUSE63 0 17782.8
