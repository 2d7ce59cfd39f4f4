row_driver word-line rise into the array's 16 access gates and word-line wire, each row selected in turn
.include ../ip/row_driver.spice
.include ../ip/fuse_array.spice

* SUPPLY
Vdd VDD 0 {vdd}

* PIN DRIVERS THROUGH A SOURCE IMPEDANCE
* EN rises on row 0, A4 and A5 then step through rows 1 to 3, and EN falls on row 3.
Ven drive_en 0 pwl(0 0 1e-08 0 1.02e-08 {vdd} 1.7e-07 {vdd} 1.702e-07 0)
Ren drive_en EN 500
Va4 drive_a4 0 pwl(0 0 5e-08 0 5.02e-08 {vdd} 9e-08 {vdd} 9.02e-08 0 1.3e-07 0 1.302e-07 {vdd})
Ra4 drive_a4 A4 500
Va5 drive_a5 0 pwl(0 0 9e-08 0 9.02e-08 {vdd})
Ra5 drive_a5 A5 500
Xdut VDD 0 A4 A5 EN WL0 WL1 WL2 WL3 row_driver

* ARRAY AS THE LOAD
* Bit lines are held low as the column mux holds unselected ones, and every fuse is intact, so
* each access gate turns on into a grounded channel, its largest capacitance.
Xarray 0 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 WL0 WL1 WL2 WL3
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 FUSE5 FUSE6 FUSE7 FUSE8 FUSE9 FUSE10 FUSE11 FUSE12 FUSE13 FUSE14 FUSE15
+ FUSE16 FUSE17 FUSE18 FUSE19 FUSE20 FUSE21 FUSE22 FUSE23 FUSE24 FUSE25 FUSE26 FUSE27 FUSE28 FUSE29 FUSE30 FUSE31
+ FUSE32 FUSE33 FUSE34 FUSE35 FUSE36 FUSE37 FUSE38 FUSE39 FUSE40 FUSE41 FUSE42 FUSE43 FUSE44 FUSE45 FUSE46 FUSE47
+ FUSE48 FUSE49 FUSE50 FUSE51 FUSE52 FUSE53 FUSE54 FUSE55 FUSE56 FUSE57 FUSE58 FUSE59 FUSE60 FUSE61 FUSE62 FUSE63
+ fuse_array
Rbl0 BL0 0 20k
Rbl1 BL1 0 20k
Rbl2 BL2 0 20k
Rbl3 BL3 0 20k
Rbl4 BL4 0 20k
Rbl5 BL5 0 20k
Rbl6 BL6 0 20k
Rbl7 BL7 0 20k
Rbl8 BL8 0 20k
Rbl9 BL9 0 20k
Rbl10 BL10 0 20k
Rbl11 BL11 0 20k
Rbl12 BL12 0 20k
Rbl13 BL13 0 20k
Rbl14 BL14 0 20k
Rbl15 BL15 0 20k
Rfuse0 FUSE0 0 200
Rfuse1 FUSE1 0 200
Rfuse2 FUSE2 0 200
Rfuse3 FUSE3 0 200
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
Rfuse20 FUSE20 0 200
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
Rfuse36 FUSE36 0 200
Rfuse37 FUSE37 0 200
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

.save v(wl0) v(wl1) v(wl2) v(wl3)
.csparam supply={vdd}
.control
set num_threads=1
tran 0.01n 2e-07 0 0.05n
let low = 0.1 * supply
let high = 0.9 * supply
meas tran rise0 TRIG v(wl0) VAL=$&low RISE=1 TARG v(wl0) VAL=$&high RISE=1
meas tran rise1 TRIG v(wl1) VAL=$&low RISE=1 TARG v(wl1) VAL=$&high RISE=1
meas tran rise2 TRIG v(wl2) VAL=$&low RISE=1 TARG v(wl2) VAL=$&high RISE=1
meas tran rise3 TRIG v(wl3) VAL=$&low RISE=1 TARG v(wl3) VAL=$&high RISE=1
* rows not selected and EN low: the highest word line in each row's window
meas tran off0 MAX v(wl0) FROM=6e-08 TO=2e-07
meas tran off1 MAX v(wl1) FROM=1e-07 TO=2e-07
meas tran off2 MAX v(wl2) FROM=1.4e-07 TO=2e-07
meas tran off3 MAX v(wl3) FROM=1.8e-07 TO=2e-07
let t_rise = rise0
let wl_off = off0
if rise1 gt t_rise
  let t_rise = rise1
end
if rise2 gt t_rise
  let t_rise = rise2
end
if rise3 gt t_rise
  let t_rise = rise3
end
if off1 gt wl_off
  let wl_off = off1
end
if off2 gt wl_off
  let wl_off = off2
end
if off3 gt wl_off
  let wl_off = off3
end
let t_rise_ns = t_rise * 1e9
let wl_off_mv = wl_off * 1e3
echo "t_rise_ns = $&t_rise_ns"
echo "wl_off_mv = $&wl_off_mv"
.endc
.end
