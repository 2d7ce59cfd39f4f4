* Written by scripts/write_stimuli.py for bench/fuse_voltage.sp; edit the script, not this file.
* CLOCK, ADDRESS AND MARGIN, EACH CHANGED 35 NS BEFORE ITS RISING EDGE
Vclk drive_clk 0 pwl(
+ 0 {0*vdd} 1.01e-06 {0*vdd} 1.0102e-06 {1*vdd} 1.06e-06 {1*vdd} 1.0602e-06 {0*vdd} 1.11e-06 {0*vdd} 1.1102e-06 {1*vdd} 1.16e-06 {1*vdd}
+ 1.1602e-06 {0*vdd} 1.21e-06 {0*vdd} 1.2102e-06 {1*vdd} 1.26e-06 {1*vdd} 1.2602e-06 {0*vdd} 1.31e-06 {0*vdd} 1.3102e-06 {1*vdd}
+ 1.36e-06 {1*vdd} 1.3602e-06 {0*vdd} 1.41e-06 {0*vdd} 1.4102e-06 {1*vdd} 1.46e-06 {1*vdd} 1.4602e-06 {0*vdd} 1.51e-06 {0*vdd}
+ 1.5102e-06 {1*vdd} 1.56e-06 {1*vdd} 1.5602e-06 {0*vdd} 1.61e-06 {0*vdd} 1.6102e-06 {1*vdd} 1.66e-06 {1*vdd} 1.6602e-06 {0*vdd}
+ 1.71e-06 {0*vdd} 1.7102e-06 {1*vdd} 1.76e-06 {1*vdd} 1.7602e-06 {0*vdd} 1.81e-06 {0*vdd} 1.8102e-06 {1*vdd} 1.86e-06 {1*vdd}
+ 1.8602e-06 {0*vdd} 1.91e-06 {0*vdd} 1.9102e-06 {1*vdd} 1.96e-06 {1*vdd} 1.9602e-06 {0*vdd} 2.01e-06 {0*vdd} 2.0102e-06 {1*vdd}
+ 2.06e-06 {1*vdd} 2.0602e-06 {0*vdd} 2.11e-06 {0*vdd} 2.1102e-06 {1*vdd} 2.16e-06 {1*vdd} 2.1602e-06 {0*vdd} 2.21e-06 {0*vdd}
+ 2.2102e-06 {1*vdd} 2.26e-06 {1*vdd} 2.2602e-06 {0*vdd} 2.31e-06 {0*vdd} 2.3102e-06 {1*vdd} 2.36e-06 {1*vdd} 2.3602e-06 {0*vdd}
+ 2.41e-06 {0*vdd} 2.4102e-06 {1*vdd} 2.46e-06 {1*vdd} 2.4602e-06 {0*vdd} 2.51e-06 {0*vdd} 2.5102e-06 {1*vdd} 2.56e-06 {1*vdd}
+ 2.5602e-06 {0*vdd} 2.61e-06 {0*vdd} 2.6102e-06 {1*vdd} 2.66e-06 {1*vdd} 2.6602e-06 {0*vdd} 2.71e-06 {0*vdd} 2.7102e-06 {1*vdd}
+ 2.76e-06 {1*vdd} 2.7602e-06 {0*vdd} 2.81e-06 {0*vdd} 2.8102e-06 {1*vdd} 2.86e-06 {1*vdd} 2.8602e-06 {0*vdd} 2.91e-06 {0*vdd}
+ 2.9102e-06 {1*vdd} 2.96e-06 {1*vdd} 2.9602e-06 {0*vdd} 3.01e-06 {0*vdd} 3.0102e-06 {1*vdd} 3.06e-06 {1*vdd} 3.0602e-06 {0*vdd}
+ 3.11e-06 {0*vdd} 3.1102e-06 {1*vdd} 3.16e-06 {1*vdd} 3.1602e-06 {0*vdd} 3.21e-06 {0*vdd} 3.2102e-06 {1*vdd} 3.26e-06 {1*vdd}
+ 3.2602e-06 {0*vdd} 3.31e-06 {0*vdd} 3.3102e-06 {1*vdd} 3.36e-06 {1*vdd} 3.3602e-06 {0*vdd} )
Rclk drive_clk CLK 500
Va0 drive_a0 0 pwl(
+ 0 {1*vdd} 1.075e-06 {1*vdd} 1.0752e-06 {0*vdd} 1.175e-06 {0*vdd} 1.1752e-06 {1*vdd} 1.375e-06 {1*vdd} 1.3752e-06 {0*vdd} 1.475e-06 {0*vdd}
+ 1.4752e-06 {1*vdd} 1.575e-06 {1*vdd} 1.5752e-06 {0*vdd} 1.675e-06 {0*vdd} 1.6752e-06 {1*vdd} 1.875e-06 {1*vdd} 1.8752e-06 {0*vdd}
+ 1.975e-06 {0*vdd} 1.9752e-06 {1*vdd} 2.175e-06 {1*vdd} 2.1752e-06 {0*vdd} 2.275e-06 {0*vdd} 2.2752e-06 {1*vdd} 2.375e-06 {1*vdd}
+ 2.3752e-06 {0*vdd} 2.475e-06 {0*vdd} 2.4752e-06 {1*vdd} 2.675e-06 {1*vdd} 2.6752e-06 {0*vdd} 2.775e-06 {0*vdd} 2.7752e-06 {1*vdd}
+ 2.975e-06 {1*vdd} 2.9752e-06 {0*vdd} 3.075e-06 {0*vdd} 3.0752e-06 {1*vdd} 3.175e-06 {1*vdd} 3.1752e-06 {0*vdd} 3.275e-06 {0*vdd}
+ 3.2752e-06 {1*vdd} )
Ra0 drive_a0 A0 500
Va1 drive_a1 0 pwl(
+ 0 {0*vdd} 1.075e-06 {0*vdd} 1.0752e-06 {1*vdd} 1.175e-06 {1*vdd} 1.1752e-06 {0*vdd} 1.275e-06 {0*vdd} 1.2752e-06 {1*vdd} 1.375e-06 {1*vdd}
+ 1.3752e-06 {0*vdd} 1.875e-06 {0*vdd} 1.8752e-06 {1*vdd} 1.975e-06 {1*vdd} 1.9752e-06 {0*vdd} 2.075e-06 {0*vdd} 2.0752e-06 {1*vdd}
+ 2.175e-06 {1*vdd} 2.1752e-06 {0*vdd} 2.675e-06 {0*vdd} 2.6752e-06 {1*vdd} 2.775e-06 {1*vdd} 2.7752e-06 {0*vdd} 2.875e-06 {0*vdd}
+ 2.8752e-06 {1*vdd} 2.975e-06 {1*vdd} 2.9752e-06 {0*vdd} )
Ra1 drive_a1 A1 500
Va2 drive_a2 0 pwl(
+ 0 {0*vdd} 1.375e-06 {0*vdd} 1.3752e-06 {1*vdd} 1.675e-06 {1*vdd} 1.6752e-06 {0*vdd} 2.175e-06 {0*vdd} 2.1752e-06 {1*vdd} 2.475e-06 {1*vdd}
+ 2.4752e-06 {0*vdd} 2.975e-06 {0*vdd} 2.9752e-06 {1*vdd} 3.275e-06 {1*vdd} 3.2752e-06 {0*vdd} )
Ra2 drive_a2 A2 500
Va3 drive_a3 0 pwl(
+ 0 {0*vdd} )
Ra3 drive_a3 A3 500
Va4 drive_a4 0 pwl(
+ 0 {0*vdd} 1.375e-06 {0*vdd} 1.3752e-06 {1*vdd} 1.475e-06 {1*vdd} 1.4752e-06 {0*vdd} 2.175e-06 {0*vdd} 2.1752e-06 {1*vdd} 2.275e-06 {1*vdd}
+ 2.2752e-06 {0*vdd} 2.975e-06 {0*vdd} 2.9752e-06 {1*vdd} 3.075e-06 {1*vdd} 3.0752e-06 {0*vdd} )
Ra4 drive_a4 A4 500
Va5 drive_a5 0 pwl(
+ 0 {0*vdd} 1.475e-06 {0*vdd} 1.4752e-06 {1*vdd} 1.675e-06 {1*vdd} 1.6752e-06 {0*vdd} 2.275e-06 {0*vdd} 2.2752e-06 {1*vdd} 2.475e-06 {1*vdd}
+ 2.4752e-06 {0*vdd} 3.075e-06 {0*vdd} 3.0752e-06 {1*vdd} 3.275e-06 {1*vdd} 3.2752e-06 {0*vdd} )
Ra5 drive_a5 A5 500
Vmargin0 drive_margin0 0 pwl(
+ 0 {0*vdd} 1.775e-06 {0*vdd} 1.7752e-06 {1*vdd} 2.575e-06 {1*vdd} 2.5752e-06 {0*vdd} )
Rmargin0 drive_margin0 MARGIN0 500
Vmargin1 drive_margin1 0 pwl(
+ 0 {0*vdd} 2.575e-06 {0*vdd} 2.5752e-06 {1*vdd} )
Rmargin1 drive_margin1 MARGIN1 500

* BENCH FUSES
Rfuse0 FUSE0 0 200
Rfuse1 FUSE1 0 1e+09
Rfuse2 FUSE2 0 200
Rfuse3 FUSE3 0 1e+06
Rfuse4 FUSE4 0 200
Rfuse5 FUSE5 0 200
Rfuse6 FUSE6 0 200
Rfuse7 FUSE7 0 200
Rfuse8 FUSE8 0 200
Rfuse9 FUSE9 0 200
Rfuse10 FUSE10 0 200
Rfuse11 FUSE11 0 200
Rfuse12 FUSE12 0 200
Rfuse13 FUSE13 0 200
Rfuse14 FUSE14 0 200
Rfuse15 FUSE15 0 200
Rfuse16 FUSE16 0 200
Rfuse17 FUSE17 0 200
Rfuse18 FUSE18 0 200
Rfuse19 FUSE19 0 200
Rfuse20 FUSE20 0 100000
Rfuse21 FUSE21 0 200
Rfuse22 FUSE22 0 200
Rfuse23 FUSE23 0 200
Rfuse24 FUSE24 0 200
Rfuse25 FUSE25 0 200
Rfuse26 FUSE26 0 200
Rfuse27 FUSE27 0 200
Rfuse28 FUSE28 0 200
Rfuse29 FUSE29 0 200
Rfuse30 FUSE30 0 200
Rfuse31 FUSE31 0 200
Rfuse32 FUSE32 0 200
Rfuse33 FUSE33 0 200
Rfuse34 FUSE34 0 200
Rfuse35 FUSE35 0 200
Rfuse36 FUSE36 0 50
Rfuse37 FUSE37 0 10000
Rfuse38 FUSE38 0 200
Rfuse39 FUSE39 0 200
Rfuse40 FUSE40 0 200
Rfuse41 FUSE41 0 200
Rfuse42 FUSE42 0 200
Rfuse43 FUSE43 0 200
Rfuse44 FUSE44 0 200
Rfuse45 FUSE45 0 200
Rfuse46 FUSE46 0 200
Rfuse47 FUSE47 0 200
Rfuse48 FUSE48 0 200
Rfuse49 FUSE49 0 200
Rfuse50 FUSE50 0 200
Rfuse51 FUSE51 0 200
Rfuse52 FUSE52 0 200
Rfuse53 FUSE53 0 200
Rfuse54 FUSE54 0 200
Rfuse55 FUSE55 0 200
Rfuse56 FUSE56 0 200
Rfuse57 FUSE57 0 200
Rfuse58 FUSE58 0 200
Rfuse59 FUSE59 0 200
Rfuse60 FUSE60 0 200
Rfuse61 FUSE61 0 200
Rfuse62 FUSE62 0 200
Rfuse63 FUSE63 0 200
