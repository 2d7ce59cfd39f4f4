* Written by scripts/write_stimuli.py for bench/access.sp; edit the script, not this file.
* CLOCK, ADDRESS AND MARGIN, EACH CHANGED setup BEFORE ITS RISING EDGE
Vclk drive_clk 0 pwl(
+ 0 {0*vdd} 1.01e-06 {0*vdd} 1.0102e-06 {1*vdd} 1.06e-06 {1*vdd} 1.0602e-06 {0*vdd} 1.21e-06 {0*vdd} 1.2102e-06 {1*vdd} 1.26e-06 {1*vdd}
+ 1.2602e-06 {0*vdd} 1.41e-06 {0*vdd} 1.4102e-06 {1*vdd} 1.46e-06 {1*vdd} 1.4602e-06 {0*vdd} 1.61e-06 {0*vdd} 1.6102e-06 {1*vdd}
+ 1.66e-06 {1*vdd} 1.6602e-06 {0*vdd} 1.81e-06 {0*vdd} 1.8102e-06 {1*vdd} 1.86e-06 {1*vdd} 1.8602e-06 {0*vdd} 2.01e-06 {0*vdd}
+ 2.0102e-06 {1*vdd} 2.06e-06 {1*vdd} 2.0602e-06 {0*vdd} 2.21e-06 {0*vdd} 2.2102e-06 {1*vdd} 2.26e-06 {1*vdd} 2.2602e-06 {0*vdd}
+ 2.41e-06 {0*vdd} 2.4102e-06 {1*vdd} 2.46e-06 {1*vdd} 2.4602e-06 {0*vdd} 2.61e-06 {0*vdd} 2.6102e-06 {1*vdd} 2.66e-06 {1*vdd}
+ 2.6602e-06 {0*vdd} )
Rclk drive_clk CLK 500
Va0 drive_a0 0 pwl(
+ 0 {0*vdd} {1.21e-06-setup} {0*vdd} {1.2102e-06-setup} {1*vdd} {1.41e-06-setup} {1*vdd} {1.4102e-06-setup} {0*vdd} {1.61e-06-setup} {0*vdd}
+ {1.6102e-06-setup} {1*vdd} {1.81e-06-setup} {1*vdd} {1.8102e-06-setup} {0*vdd} {2.01e-06-setup} {0*vdd} {2.0102e-06-setup} {1*vdd}
+ {2.21e-06-setup} {1*vdd} {2.2102e-06-setup} {0*vdd} {2.41e-06-setup} {0*vdd} {2.4102e-06-setup} {1*vdd} {2.61e-06-setup} {1*vdd}
+ {2.6102e-06-setup} {0*vdd} )
Ra0 drive_a0 A0 500
Va1 drive_a1 0 pwl(
+ 0 {0*vdd} {1.41e-06-setup} {0*vdd} {1.4102e-06-setup} {1*vdd} {1.81e-06-setup} {1*vdd} {1.8102e-06-setup} {0*vdd} {2.21e-06-setup} {0*vdd}
+ {2.2102e-06-setup} {1*vdd} {2.61e-06-setup} {1*vdd} {2.6102e-06-setup} {0*vdd} )
Ra1 drive_a1 A1 500
Va2 drive_a2 0 pwl(
+ 0 {0*vdd} {1.21e-06-setup} {0*vdd} {1.2102e-06-setup} {1*vdd} {1.41e-06-setup} {1*vdd} {1.4102e-06-setup} {0*vdd} {1.61e-06-setup} {0*vdd}
+ {1.6102e-06-setup} {1*vdd} {1.81e-06-setup} {1*vdd} {1.8102e-06-setup} {0*vdd} {2.01e-06-setup} {0*vdd} {2.0102e-06-setup} {1*vdd}
+ {2.21e-06-setup} {1*vdd} {2.2102e-06-setup} {0*vdd} {2.41e-06-setup} {0*vdd} {2.4102e-06-setup} {1*vdd} {2.61e-06-setup} {1*vdd}
+ {2.6102e-06-setup} {0*vdd} )
Ra2 drive_a2 A2 500
Va3 drive_a3 0 pwl(
+ 0 {0*vdd} {1.41e-06-setup} {0*vdd} {1.4102e-06-setup} {1*vdd} {1.81e-06-setup} {1*vdd} {1.8102e-06-setup} {0*vdd} {2.21e-06-setup} {0*vdd}
+ {2.2102e-06-setup} {1*vdd} {2.61e-06-setup} {1*vdd} {2.6102e-06-setup} {0*vdd} )
Ra3 drive_a3 A3 500
Va4 drive_a4 0 pwl(
+ 0 {0*vdd} {1.21e-06-setup} {0*vdd} {1.2102e-06-setup} {1*vdd} {1.41e-06-setup} {1*vdd} {1.4102e-06-setup} {0*vdd} {1.61e-06-setup} {0*vdd}
+ {1.6102e-06-setup} {1*vdd} {1.81e-06-setup} {1*vdd} {1.8102e-06-setup} {0*vdd} {2.01e-06-setup} {0*vdd} {2.0102e-06-setup} {1*vdd}
+ {2.21e-06-setup} {1*vdd} {2.2102e-06-setup} {0*vdd} {2.41e-06-setup} {0*vdd} {2.4102e-06-setup} {1*vdd} {2.61e-06-setup} {1*vdd}
+ {2.6102e-06-setup} {0*vdd} )
Ra4 drive_a4 A4 500
Va5 drive_a5 0 pwl(
+ 0 {0*vdd} {1.41e-06-setup} {0*vdd} {1.4102e-06-setup} {1*vdd} {1.81e-06-setup} {1*vdd} {1.8102e-06-setup} {0*vdd} {2.21e-06-setup} {0*vdd}
+ {2.2102e-06-setup} {1*vdd} {2.61e-06-setup} {1*vdd} {2.6102e-06-setup} {0*vdd} )
Ra5 drive_a5 A5 500
Vmargin0 drive_margin0 0 pwl(
+ 0 {0*vdd} {2.01e-06-setup} {0*vdd} {2.0102e-06-setup} {1*vdd} {2.41e-06-setup} {1*vdd} {2.4102e-06-setup} {0*vdd} )
Rmargin0 drive_margin0 MARGIN0 500
Vmargin1 drive_margin1 0 pwl(
+ 0 {0*vdd} {1.61e-06-setup} {0*vdd} {1.6102e-06-setup} {1*vdd} {2.01e-06-setup} {1*vdd} {2.0102e-06-setup} {0*vdd} )
Rmargin1 drive_margin1 MARGIN1 500

* BENCH FUSES
Rfuse0 FUSE0 0 200
Rfuse1 FUSE1 0 10k
Rfuse2 FUSE2 0 200
Rfuse3 FUSE3 0 10k
Rfuse4 FUSE4 0 200
Rfuse5 FUSE5 0 10k
Rfuse6 FUSE6 0 200
Rfuse7 FUSE7 0 10k
Rfuse8 FUSE8 0 200
Rfuse9 FUSE9 0 10k
Rfuse10 FUSE10 0 200
Rfuse11 FUSE11 0 10k
Rfuse12 FUSE12 0 200
Rfuse13 FUSE13 0 10k
Rfuse14 FUSE14 0 200
Rfuse15 FUSE15 0 10k
Rfuse16 FUSE16 0 10k
Rfuse17 FUSE17 0 200
Rfuse18 FUSE18 0 10k
Rfuse19 FUSE19 0 200
Rfuse20 FUSE20 0 10k
Rfuse21 FUSE21 0 10000
Rfuse22 FUSE22 0 10k
Rfuse23 FUSE23 0 200
Rfuse24 FUSE24 0 10k
Rfuse25 FUSE25 0 200
Rfuse26 FUSE26 0 10k
Rfuse27 FUSE27 0 200
Rfuse28 FUSE28 0 10k
Rfuse29 FUSE29 0 200
Rfuse30 FUSE30 0 10k
Rfuse31 FUSE31 0 200
Rfuse32 FUSE32 0 200
Rfuse33 FUSE33 0 10k
Rfuse34 FUSE34 0 200
Rfuse35 FUSE35 0 10k
Rfuse36 FUSE36 0 200
Rfuse37 FUSE37 0 10k
Rfuse38 FUSE38 0 200
Rfuse39 FUSE39 0 10k
Rfuse40 FUSE40 0 200
Rfuse41 FUSE41 0 10k
Rfuse42 FUSE42 0 200
Rfuse43 FUSE43 0 10k
Rfuse44 FUSE44 0 200
Rfuse45 FUSE45 0 10k
Rfuse46 FUSE46 0 200
Rfuse47 FUSE47 0 10k
Rfuse48 FUSE48 0 10k
Rfuse49 FUSE49 0 200
Rfuse50 FUSE50 0 10k
Rfuse51 FUSE51 0 200
Rfuse52 FUSE52 0 10k
Rfuse53 FUSE53 0 200
Rfuse54 FUSE54 0 10k
Rfuse55 FUSE55 0 200
Rfuse56 FUSE56 0 10k
Rfuse57 FUSE57 0 200
Rfuse58 FUSE58 0 10k
Rfuse59 FUSE59 0 200
Rfuse60 FUSE60 0 10k
Rfuse61 FUSE61 0 200
Rfuse62 FUSE62 0 10k
Rfuse63 FUSE63 0 10000
