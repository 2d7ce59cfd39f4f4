* Written by scripts/write_stimuli.py for bench/read.sp; edit the script, not this file.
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
+ 3.2602e-06 {0*vdd} 3.31e-06 {0*vdd} 3.3102e-06 {1*vdd} 3.36e-06 {1*vdd} 3.3602e-06 {0*vdd} 3.41e-06 {0*vdd} 3.4102e-06 {1*vdd}
+ 3.46e-06 {1*vdd} 3.4602e-06 {0*vdd} 3.51e-06 {0*vdd} 3.5102e-06 {1*vdd} 3.56e-06 {1*vdd} 3.5602e-06 {0*vdd} 3.61e-06 {0*vdd}
+ 3.6102e-06 {1*vdd} 3.66e-06 {1*vdd} 3.6602e-06 {0*vdd} 3.71e-06 {0*vdd} 3.7102e-06 {1*vdd} 3.76e-06 {1*vdd} 3.7602e-06 {0*vdd}
+ 3.81e-06 {0*vdd} 3.8102e-06 {1*vdd} 3.86e-06 {1*vdd} 3.8602e-06 {0*vdd} 3.91e-06 {0*vdd} 3.9102e-06 {1*vdd} 3.96e-06 {1*vdd}
+ 3.9602e-06 {0*vdd} 4.01e-06 {0*vdd} 4.0102e-06 {1*vdd} 4.06e-06 {1*vdd} 4.0602e-06 {0*vdd} 4.11e-06 {0*vdd} 4.1102e-06 {1*vdd}
+ 4.16e-06 {1*vdd} 4.1602e-06 {0*vdd} 4.21e-06 {0*vdd} 4.2102e-06 {1*vdd} 4.26e-06 {1*vdd} 4.2602e-06 {0*vdd} 4.31e-06 {0*vdd}
+ 4.3102e-06 {1*vdd} 4.36e-06 {1*vdd} 4.3602e-06 {0*vdd} 4.41e-06 {0*vdd} 4.4102e-06 {1*vdd} 4.46e-06 {1*vdd} 4.4602e-06 {0*vdd}
+ 4.51e-06 {0*vdd} 4.5102e-06 {1*vdd} 4.56e-06 {1*vdd} 4.5602e-06 {0*vdd} 4.61e-06 {0*vdd} 4.6102e-06 {1*vdd} 4.66e-06 {1*vdd}
+ 4.6602e-06 {0*vdd} 4.71e-06 {0*vdd} 4.7102e-06 {1*vdd} 4.76e-06 {1*vdd} 4.7602e-06 {0*vdd} 4.81e-06 {0*vdd} 4.8102e-06 {1*vdd}
+ 4.86e-06 {1*vdd} 4.8602e-06 {0*vdd} 4.91e-06 {0*vdd} 4.9102e-06 {1*vdd} 4.96e-06 {1*vdd} 4.9602e-06 {0*vdd} 5.01e-06 {0*vdd}
+ 5.0102e-06 {1*vdd} 5.06e-06 {1*vdd} 5.0602e-06 {0*vdd} 5.11e-06 {0*vdd} 5.1102e-06 {1*vdd} 5.16e-06 {1*vdd} 5.1602e-06 {0*vdd}
+ 5.21e-06 {0*vdd} 5.2102e-06 {1*vdd} 5.26e-06 {1*vdd} 5.2602e-06 {0*vdd} 5.31e-06 {0*vdd} 5.3102e-06 {1*vdd} 5.36e-06 {1*vdd}
+ 5.3602e-06 {0*vdd} 5.41e-06 {0*vdd} 5.4102e-06 {1*vdd} 5.46e-06 {1*vdd} 5.4602e-06 {0*vdd} 5.51e-06 {0*vdd} 5.5102e-06 {1*vdd}
+ 5.56e-06 {1*vdd} 5.5602e-06 {0*vdd} 5.61e-06 {0*vdd} 5.6102e-06 {1*vdd} 5.66e-06 {1*vdd} 5.6602e-06 {0*vdd} 5.71e-06 {0*vdd}
+ 5.7102e-06 {1*vdd} 5.76e-06 {1*vdd} 5.7602e-06 {0*vdd} 5.81e-06 {0*vdd} 5.8102e-06 {1*vdd} 5.86e-06 {1*vdd} 5.8602e-06 {0*vdd}
+ 5.91e-06 {0*vdd} 5.9102e-06 {1*vdd} 5.96e-06 {1*vdd} 5.9602e-06 {0*vdd} 6.01e-06 {0*vdd} 6.0102e-06 {1*vdd} 6.06e-06 {1*vdd}
+ 6.0602e-06 {0*vdd} 6.11e-06 {0*vdd} 6.1102e-06 {1*vdd} 6.16e-06 {1*vdd} 6.1602e-06 {0*vdd} 6.21e-06 {0*vdd} 6.2102e-06 {1*vdd}
+ 6.26e-06 {1*vdd} 6.2602e-06 {0*vdd} 6.31e-06 {0*vdd} 6.3102e-06 {1*vdd} 6.36e-06 {1*vdd} 6.3602e-06 {0*vdd} 6.41e-06 {0*vdd}
+ 6.4102e-06 {1*vdd} 6.46e-06 {1*vdd} 6.4602e-06 {0*vdd} 6.51e-06 {0*vdd} 6.5102e-06 {1*vdd} 6.56e-06 {1*vdd} 6.5602e-06 {0*vdd}
+ 6.61e-06 {0*vdd} 6.6102e-06 {1*vdd} 6.66e-06 {1*vdd} 6.6602e-06 {0*vdd} 6.71e-06 {0*vdd} 6.7102e-06 {1*vdd} 6.76e-06 {1*vdd}
+ 6.7602e-06 {0*vdd} 6.81e-06 {0*vdd} 6.8102e-06 {1*vdd} 6.86e-06 {1*vdd} 6.8602e-06 {0*vdd} 6.91e-06 {0*vdd} 6.9102e-06 {1*vdd}
+ 6.96e-06 {1*vdd} 6.9602e-06 {0*vdd} 7.01e-06 {0*vdd} 7.0102e-06 {1*vdd} 7.06e-06 {1*vdd} 7.0602e-06 {0*vdd} 7.11e-06 {0*vdd}
+ 7.1102e-06 {1*vdd} 7.16e-06 {1*vdd} 7.1602e-06 {0*vdd} 7.21e-06 {0*vdd} 7.2102e-06 {1*vdd} 7.26e-06 {1*vdd} 7.2602e-06 {0*vdd}
+ 7.31e-06 {0*vdd} 7.3102e-06 {1*vdd} 7.36e-06 {1*vdd} 7.3602e-06 {0*vdd} )
Rclk drive_clk CLK 500
Va0 drive_a0 0 pwl(
+ 0 {0*vdd} 1.075e-06 {0*vdd} 1.0752e-06 {1*vdd} 1.175e-06 {1*vdd} 1.1752e-06 {0*vdd} 1.275e-06 {0*vdd} 1.2752e-06 {1*vdd} 1.375e-06 {1*vdd}
+ 1.3752e-06 {0*vdd} 1.475e-06 {0*vdd} 1.4752e-06 {1*vdd} 1.575e-06 {1*vdd} 1.5752e-06 {0*vdd} 1.675e-06 {0*vdd} 1.6752e-06 {1*vdd}
+ 1.775e-06 {1*vdd} 1.7752e-06 {0*vdd} 1.875e-06 {0*vdd} 1.8752e-06 {1*vdd} 1.975e-06 {1*vdd} 1.9752e-06 {0*vdd} 2.075e-06 {0*vdd}
+ 2.0752e-06 {1*vdd} 2.175e-06 {1*vdd} 2.1752e-06 {0*vdd} 2.275e-06 {0*vdd} 2.2752e-06 {1*vdd} 2.375e-06 {1*vdd} 2.3752e-06 {0*vdd}
+ 2.475e-06 {0*vdd} 2.4752e-06 {1*vdd} 2.575e-06 {1*vdd} 2.5752e-06 {0*vdd} 2.675e-06 {0*vdd} 2.6752e-06 {1*vdd} 2.775e-06 {1*vdd}
+ 2.7752e-06 {0*vdd} 2.875e-06 {0*vdd} 2.8752e-06 {1*vdd} 2.975e-06 {1*vdd} 2.9752e-06 {0*vdd} 3.075e-06 {0*vdd} 3.0752e-06 {1*vdd}
+ 3.175e-06 {1*vdd} 3.1752e-06 {0*vdd} 3.275e-06 {0*vdd} 3.2752e-06 {1*vdd} 3.375e-06 {1*vdd} 3.3752e-06 {0*vdd} 3.475e-06 {0*vdd}
+ 3.4752e-06 {1*vdd} 3.575e-06 {1*vdd} 3.5752e-06 {0*vdd} 3.675e-06 {0*vdd} 3.6752e-06 {1*vdd} 3.775e-06 {1*vdd} 3.7752e-06 {0*vdd}
+ 3.875e-06 {0*vdd} 3.8752e-06 {1*vdd} 3.975e-06 {1*vdd} 3.9752e-06 {0*vdd} 4.075e-06 {0*vdd} 4.0752e-06 {1*vdd} 4.175e-06 {1*vdd}
+ 4.1752e-06 {0*vdd} 4.275e-06 {0*vdd} 4.2752e-06 {1*vdd} 4.375e-06 {1*vdd} 4.3752e-06 {0*vdd} 4.475e-06 {0*vdd} 4.4752e-06 {1*vdd}
+ 4.575e-06 {1*vdd} 4.5752e-06 {0*vdd} 4.675e-06 {0*vdd} 4.6752e-06 {1*vdd} 4.775e-06 {1*vdd} 4.7752e-06 {0*vdd} 4.875e-06 {0*vdd}
+ 4.8752e-06 {1*vdd} 4.975e-06 {1*vdd} 4.9752e-06 {0*vdd} 5.075e-06 {0*vdd} 5.0752e-06 {1*vdd} 5.175e-06 {1*vdd} 5.1752e-06 {0*vdd}
+ 5.275e-06 {0*vdd} 5.2752e-06 {1*vdd} 5.375e-06 {1*vdd} 5.3752e-06 {0*vdd} 5.475e-06 {0*vdd} 5.4752e-06 {1*vdd} 5.575e-06 {1*vdd}
+ 5.5752e-06 {0*vdd} 5.675e-06 {0*vdd} 5.6752e-06 {1*vdd} 5.775e-06 {1*vdd} 5.7752e-06 {0*vdd} 5.875e-06 {0*vdd} 5.8752e-06 {1*vdd}
+ 5.975e-06 {1*vdd} 5.9752e-06 {0*vdd} 6.075e-06 {0*vdd} 6.0752e-06 {1*vdd} 6.175e-06 {1*vdd} 6.1752e-06 {0*vdd} 6.275e-06 {0*vdd}
+ 6.2752e-06 {1*vdd} 6.375e-06 {1*vdd} 6.3752e-06 {0*vdd} 6.475e-06 {0*vdd} 6.4752e-06 {1*vdd} 6.575e-06 {1*vdd} 6.5752e-06 {0*vdd}
+ 6.675e-06 {0*vdd} 6.6752e-06 {1*vdd} 6.775e-06 {1*vdd} 6.7752e-06 {0*vdd} 6.875e-06 {0*vdd} 6.8752e-06 {1*vdd} 6.975e-06 {1*vdd}
+ 6.9752e-06 {0*vdd} 7.075e-06 {0*vdd} 7.0752e-06 {1*vdd} 7.175e-06 {1*vdd} 7.1752e-06 {0*vdd} 7.275e-06 {0*vdd} 7.2752e-06 {1*vdd} )
Ra0 drive_a0 A0 500
Va1 drive_a1 0 pwl(
+ 0 {0*vdd} 1.175e-06 {0*vdd} 1.1752e-06 {1*vdd} 1.375e-06 {1*vdd} 1.3752e-06 {0*vdd} 1.575e-06 {0*vdd} 1.5752e-06 {1*vdd} 1.775e-06 {1*vdd}
+ 1.7752e-06 {0*vdd} 1.975e-06 {0*vdd} 1.9752e-06 {1*vdd} 2.175e-06 {1*vdd} 2.1752e-06 {0*vdd} 2.375e-06 {0*vdd} 2.3752e-06 {1*vdd}
+ 2.575e-06 {1*vdd} 2.5752e-06 {0*vdd} 2.775e-06 {0*vdd} 2.7752e-06 {1*vdd} 2.975e-06 {1*vdd} 2.9752e-06 {0*vdd} 3.175e-06 {0*vdd}
+ 3.1752e-06 {1*vdd} 3.375e-06 {1*vdd} 3.3752e-06 {0*vdd} 3.575e-06 {0*vdd} 3.5752e-06 {1*vdd} 3.775e-06 {1*vdd} 3.7752e-06 {0*vdd}
+ 3.975e-06 {0*vdd} 3.9752e-06 {1*vdd} 4.175e-06 {1*vdd} 4.1752e-06 {0*vdd} 4.375e-06 {0*vdd} 4.3752e-06 {1*vdd} 4.575e-06 {1*vdd}
+ 4.5752e-06 {0*vdd} 4.775e-06 {0*vdd} 4.7752e-06 {1*vdd} 4.975e-06 {1*vdd} 4.9752e-06 {0*vdd} 5.175e-06 {0*vdd} 5.1752e-06 {1*vdd}
+ 5.375e-06 {1*vdd} 5.3752e-06 {0*vdd} 5.575e-06 {0*vdd} 5.5752e-06 {1*vdd} 5.775e-06 {1*vdd} 5.7752e-06 {0*vdd} 5.975e-06 {0*vdd}
+ 5.9752e-06 {1*vdd} 6.175e-06 {1*vdd} 6.1752e-06 {0*vdd} 6.375e-06 {0*vdd} 6.3752e-06 {1*vdd} 6.575e-06 {1*vdd} 6.5752e-06 {0*vdd}
+ 6.775e-06 {0*vdd} 6.7752e-06 {1*vdd} 6.975e-06 {1*vdd} 6.9752e-06 {0*vdd} 7.175e-06 {0*vdd} 7.1752e-06 {1*vdd} )
Ra1 drive_a1 A1 500
Va2 drive_a2 0 pwl(
+ 0 {0*vdd} 1.075e-06 {0*vdd} 1.0752e-06 {1*vdd} 1.175e-06 {1*vdd} 1.1752e-06 {0*vdd} 1.275e-06 {0*vdd} 1.2752e-06 {1*vdd} 1.475e-06 {1*vdd}
+ 1.4752e-06 {0*vdd} 1.575e-06 {0*vdd} 1.5752e-06 {1*vdd} 1.675e-06 {1*vdd} 1.6752e-06 {0*vdd} 1.875e-06 {0*vdd} 1.8752e-06 {1*vdd}
+ 1.975e-06 {1*vdd} 1.9752e-06 {0*vdd} 2.075e-06 {0*vdd} 2.0752e-06 {1*vdd} 2.275e-06 {1*vdd} 2.2752e-06 {0*vdd} 2.375e-06 {0*vdd}
+ 2.3752e-06 {1*vdd} 2.475e-06 {1*vdd} 2.4752e-06 {0*vdd} 2.675e-06 {0*vdd} 2.6752e-06 {1*vdd} 2.775e-06 {1*vdd} 2.7752e-06 {0*vdd}
+ 2.875e-06 {0*vdd} 2.8752e-06 {1*vdd} 3.075e-06 {1*vdd} 3.0752e-06 {0*vdd} 3.175e-06 {0*vdd} 3.1752e-06 {1*vdd} 3.275e-06 {1*vdd}
+ 3.2752e-06 {0*vdd} 3.475e-06 {0*vdd} 3.4752e-06 {1*vdd} 3.575e-06 {1*vdd} 3.5752e-06 {0*vdd} 3.675e-06 {0*vdd} 3.6752e-06 {1*vdd}
+ 3.875e-06 {1*vdd} 3.8752e-06 {0*vdd} 3.975e-06 {0*vdd} 3.9752e-06 {1*vdd} 4.075e-06 {1*vdd} 4.0752e-06 {0*vdd} 4.275e-06 {0*vdd}
+ 4.2752e-06 {1*vdd} 4.375e-06 {1*vdd} 4.3752e-06 {0*vdd} 4.475e-06 {0*vdd} 4.4752e-06 {1*vdd} 4.675e-06 {1*vdd} 4.6752e-06 {0*vdd}
+ 4.775e-06 {0*vdd} 4.7752e-06 {1*vdd} 4.875e-06 {1*vdd} 4.8752e-06 {0*vdd} 5.075e-06 {0*vdd} 5.0752e-06 {1*vdd} 5.175e-06 {1*vdd}
+ 5.1752e-06 {0*vdd} 5.275e-06 {0*vdd} 5.2752e-06 {1*vdd} 5.475e-06 {1*vdd} 5.4752e-06 {0*vdd} 5.575e-06 {0*vdd} 5.5752e-06 {1*vdd}
+ 5.675e-06 {1*vdd} 5.6752e-06 {0*vdd} 5.875e-06 {0*vdd} 5.8752e-06 {1*vdd} 5.975e-06 {1*vdd} 5.9752e-06 {0*vdd} 6.075e-06 {0*vdd}
+ 6.0752e-06 {1*vdd} 6.275e-06 {1*vdd} 6.2752e-06 {0*vdd} 6.375e-06 {0*vdd} 6.3752e-06 {1*vdd} 6.475e-06 {1*vdd} 6.4752e-06 {0*vdd}
+ 6.675e-06 {0*vdd} 6.6752e-06 {1*vdd} 6.775e-06 {1*vdd} 6.7752e-06 {0*vdd} 6.875e-06 {0*vdd} 6.8752e-06 {1*vdd} 7.075e-06 {1*vdd}
+ 7.0752e-06 {0*vdd} 7.175e-06 {0*vdd} 7.1752e-06 {1*vdd} 7.275e-06 {1*vdd} 7.2752e-06 {0*vdd} )
Ra2 drive_a2 A2 500
Va3 drive_a3 0 pwl(
+ 0 {0*vdd} 1.175e-06 {0*vdd} 1.1752e-06 {1*vdd} 1.375e-06 {1*vdd} 1.3752e-06 {0*vdd} 1.475e-06 {0*vdd} 1.4752e-06 {1*vdd} 1.675e-06 {1*vdd}
+ 1.6752e-06 {0*vdd} 1.775e-06 {0*vdd} 1.7752e-06 {1*vdd} 1.975e-06 {1*vdd} 1.9752e-06 {0*vdd} 2.175e-06 {0*vdd} 2.1752e-06 {1*vdd}
+ 2.275e-06 {1*vdd} 2.2752e-06 {0*vdd} 2.475e-06 {0*vdd} 2.4752e-06 {1*vdd} 2.575e-06 {1*vdd} 2.5752e-06 {0*vdd} 2.775e-06 {0*vdd}
+ 2.7752e-06 {1*vdd} 2.975e-06 {1*vdd} 2.9752e-06 {0*vdd} 3.075e-06 {0*vdd} 3.0752e-06 {1*vdd} 3.275e-06 {1*vdd} 3.2752e-06 {0*vdd}
+ 3.375e-06 {0*vdd} 3.3752e-06 {1*vdd} 3.575e-06 {1*vdd} 3.5752e-06 {0*vdd} 3.775e-06 {0*vdd} 3.7752e-06 {1*vdd} 3.875e-06 {1*vdd}
+ 3.8752e-06 {0*vdd} 4.075e-06 {0*vdd} 4.0752e-06 {1*vdd} 4.175e-06 {1*vdd} 4.1752e-06 {0*vdd} 4.375e-06 {0*vdd} 4.3752e-06 {1*vdd}
+ 4.575e-06 {1*vdd} 4.5752e-06 {0*vdd} 4.675e-06 {0*vdd} 4.6752e-06 {1*vdd} 4.875e-06 {1*vdd} 4.8752e-06 {0*vdd} 4.975e-06 {0*vdd}
+ 4.9752e-06 {1*vdd} 5.175e-06 {1*vdd} 5.1752e-06 {0*vdd} 5.375e-06 {0*vdd} 5.3752e-06 {1*vdd} 5.475e-06 {1*vdd} 5.4752e-06 {0*vdd}
+ 5.675e-06 {0*vdd} 5.6752e-06 {1*vdd} 5.775e-06 {1*vdd} 5.7752e-06 {0*vdd} 5.975e-06 {0*vdd} 5.9752e-06 {1*vdd} 6.175e-06 {1*vdd}
+ 6.1752e-06 {0*vdd} 6.275e-06 {0*vdd} 6.2752e-06 {1*vdd} 6.475e-06 {1*vdd} 6.4752e-06 {0*vdd} 6.575e-06 {0*vdd} 6.5752e-06 {1*vdd}
+ 6.775e-06 {1*vdd} 6.7752e-06 {0*vdd} 6.975e-06 {0*vdd} 6.9752e-06 {1*vdd} 7.075e-06 {1*vdd} 7.0752e-06 {0*vdd} 7.275e-06 {0*vdd}
+ 7.2752e-06 {1*vdd} )
Ra3 drive_a3 A3 500
Va4 drive_a4 0 pwl(
+ 0 {0*vdd} 1.375e-06 {0*vdd} 1.3752e-06 {1*vdd} 1.675e-06 {1*vdd} 1.6752e-06 {0*vdd} 1.975e-06 {0*vdd} 1.9752e-06 {1*vdd} 2.275e-06 {1*vdd}
+ 2.2752e-06 {0*vdd} 2.575e-06 {0*vdd} 2.5752e-06 {1*vdd} 2.975e-06 {1*vdd} 2.9752e-06 {0*vdd} 3.275e-06 {0*vdd} 3.2752e-06 {1*vdd}
+ 3.575e-06 {1*vdd} 3.5752e-06 {0*vdd} 3.875e-06 {0*vdd} 3.8752e-06 {1*vdd} 4.175e-06 {1*vdd} 4.1752e-06 {0*vdd} 4.575e-06 {0*vdd}
+ 4.5752e-06 {1*vdd} 4.875e-06 {1*vdd} 4.8752e-06 {0*vdd} 5.175e-06 {0*vdd} 5.1752e-06 {1*vdd} 5.475e-06 {1*vdd} 5.4752e-06 {0*vdd}
+ 5.775e-06 {0*vdd} 5.7752e-06 {1*vdd} 6.175e-06 {1*vdd} 6.1752e-06 {0*vdd} 6.475e-06 {0*vdd} 6.4752e-06 {1*vdd} 6.775e-06 {1*vdd}
+ 6.7752e-06 {0*vdd} 7.075e-06 {0*vdd} 7.0752e-06 {1*vdd} )
Ra4 drive_a4 A4 500
Va5 drive_a5 0 pwl(
+ 0 {0*vdd} 1.075e-06 {0*vdd} 1.0752e-06 {1*vdd} 1.175e-06 {1*vdd} 1.1752e-06 {0*vdd} 1.275e-06 {0*vdd} 1.2752e-06 {1*vdd} 1.375e-06 {1*vdd}
+ 1.3752e-06 {0*vdd} 1.475e-06 {0*vdd} 1.4752e-06 {1*vdd} 1.575e-06 {1*vdd} 1.5752e-06 {0*vdd} 1.775e-06 {0*vdd} 1.7752e-06 {1*vdd}
+ 1.875e-06 {1*vdd} 1.8752e-06 {0*vdd} 1.975e-06 {0*vdd} 1.9752e-06 {1*vdd} 2.075e-06 {1*vdd} 2.0752e-06 {0*vdd} 2.175e-06 {0*vdd}
+ 2.1752e-06 {1*vdd} 2.375e-06 {1*vdd} 2.3752e-06 {0*vdd} 2.475e-06 {0*vdd} 2.4752e-06 {1*vdd} 2.575e-06 {1*vdd} 2.5752e-06 {0*vdd}
+ 2.675e-06 {0*vdd} 2.6752e-06 {1*vdd} 2.775e-06 {1*vdd} 2.7752e-06 {0*vdd} 2.875e-06 {0*vdd} 2.8752e-06 {1*vdd} 3.075e-06 {1*vdd}
+ 3.0752e-06 {0*vdd} 3.175e-06 {0*vdd} 3.1752e-06 {1*vdd} 3.275e-06 {1*vdd} 3.2752e-06 {0*vdd} 3.375e-06 {0*vdd} 3.3752e-06 {1*vdd}
+ 3.475e-06 {1*vdd} 3.4752e-06 {0*vdd} 3.675e-06 {0*vdd} 3.6752e-06 {1*vdd} 3.775e-06 {1*vdd} 3.7752e-06 {0*vdd} 3.875e-06 {0*vdd}
+ 3.8752e-06 {1*vdd} 3.975e-06 {1*vdd} 3.9752e-06 {0*vdd} 4.075e-06 {0*vdd} 4.0752e-06 {1*vdd} 4.275e-06 {1*vdd} 4.2752e-06 {0*vdd}
+ 4.375e-06 {0*vdd} 4.3752e-06 {1*vdd} 4.475e-06 {1*vdd} 4.4752e-06 {0*vdd} 4.575e-06 {0*vdd} 4.5752e-06 {1*vdd} 4.675e-06 {1*vdd}
+ 4.6752e-06 {0*vdd} 4.775e-06 {0*vdd} 4.7752e-06 {1*vdd} 4.975e-06 {1*vdd} 4.9752e-06 {0*vdd} 5.075e-06 {0*vdd} 5.0752e-06 {1*vdd}
+ 5.175e-06 {1*vdd} 5.1752e-06 {0*vdd} 5.275e-06 {0*vdd} 5.2752e-06 {1*vdd} 5.375e-06 {1*vdd} 5.3752e-06 {0*vdd} 5.575e-06 {0*vdd}
+ 5.5752e-06 {1*vdd} 5.675e-06 {1*vdd} 5.6752e-06 {0*vdd} 5.775e-06 {0*vdd} 5.7752e-06 {1*vdd} 5.875e-06 {1*vdd} 5.8752e-06 {0*vdd}
+ 5.975e-06 {0*vdd} 5.9752e-06 {1*vdd} 6.075e-06 {1*vdd} 6.0752e-06 {0*vdd} 6.275e-06 {0*vdd} 6.2752e-06 {1*vdd} 6.375e-06 {1*vdd}
+ 6.3752e-06 {0*vdd} 6.475e-06 {0*vdd} 6.4752e-06 {1*vdd} 6.575e-06 {1*vdd} 6.5752e-06 {0*vdd} 6.675e-06 {0*vdd} 6.6752e-06 {1*vdd}
+ 6.875e-06 {1*vdd} 6.8752e-06 {0*vdd} 6.975e-06 {0*vdd} 6.9752e-06 {1*vdd} 7.075e-06 {1*vdd} 7.0752e-06 {0*vdd} 7.175e-06 {0*vdd}
+ 7.1752e-06 {1*vdd} 7.275e-06 {1*vdd} 7.2752e-06 {0*vdd} )
Ra5 drive_a5 A5 500
Vmargin0 drive_margin0 0 pwl(
+ 0 {0*vdd} 4.975e-06 {0*vdd} 4.9752e-06 {1*vdd} 5.075e-06 {1*vdd} 5.0752e-06 {0*vdd} )
Rmargin0 drive_margin0 MARGIN0 500
Vmargin1 drive_margin1 0 pwl(
+ 0 {0*vdd} 4.975e-06 {0*vdd} 4.9752e-06 {1*vdd} 5.075e-06 {1*vdd} 5.0752e-06 {0*vdd} )
Rmargin1 drive_margin1 MARGIN1 500

* BENCH FUSES
Rfuse0 FUSE0 0 10000
Rfuse1 FUSE1 0 50
Rfuse2 FUSE2 0 17782.8
Rfuse3 FUSE3 0 71.4286
Rfuse4 FUSE4 0 31622.8
Rfuse5 FUSE5 0 92.8571
Rfuse6 FUSE6 0 114.286
Rfuse7 FUSE7 0 135.714
Rfuse8 FUSE8 0 157.143
Rfuse9 FUSE9 0 178.571
Rfuse10 FUSE10 0 56234.1
Rfuse11 FUSE11 0 100000
Rfuse12 FUSE12 0 177828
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
