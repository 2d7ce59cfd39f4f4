fuse_array leakage: current into a bit line at the open-fuse ceiling with three unselected rows on intact fuses
.include ../ip/fuse_array.spice
.include ../ip/row_driver.spice

* SUPPLIES AND ROW SELECT, ROW 0 (A4 = A5 = 0)
Vdd VDD 0 {vdd}
Ven drive_en 0 pwl(0 0 10n 0 10.2n {vdd})
Ren drive_en EN 500
Va4 drive_a4 0 0
Ra4 drive_a4 A4 500
Va5 drive_a5 0 0
Ra5 drive_a5 A5 500
Xrow VDD 0 A4 A5 EN WL0 WL1 WL2 WL3 row_driver

* BL0 AT THE OPEN-FUSE CEILING THROUGH 10 KOHM
Vbl drive_bl 0 pwl(0 0 10n 0 10.2n 0.6)
Rbl drive_bl BL0 10k

* OTHER BIT LINES ON THE COLUMN MUX'S HOLD NMOS
Rhold1 BL1 0 10k
Rhold2 BL2 0 10k
Rhold3 BL3 0 10k
Rhold4 BL4 0 10k
Rhold5 BL5 0 10k
Rhold6 BL6 0 10k
Rhold7 BL7 0 10k
Rhold8 BL8 0 10k
Rhold9 BL9 0 10k
Rhold10 BL10 0 10k
Rhold11 BL11 0 10k
Rhold12 BL12 0 10k
Rhold13 BL13 0 10k
Rhold14 BL14 0 10k
Rhold15 BL15 0 10k

* ARRAY
Xarray 0 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 WL0 WL1 WL2 WL3
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 FUSE5 FUSE6 FUSE7 FUSE8 FUSE9 FUSE10 FUSE11 FUSE12 FUSE13 FUSE14 FUSE15
+ FUSE16 FUSE17 FUSE18 FUSE19 FUSE20 FUSE21 FUSE22 FUSE23 FUSE24 FUSE25 FUSE26 FUSE27 FUSE28 FUSE29 FUSE30 FUSE31
+ FUSE32 FUSE33 FUSE34 FUSE35 FUSE36 FUSE37 FUSE38 FUSE39 FUSE40 FUSE41 FUSE42 FUSE43 FUSE44 FUSE45 FUSE46 FUSE47
+ FUSE48 FUSE49 FUSE50 FUSE51 FUSE52 FUSE53 FUSE54 FUSE55 FUSE56 FUSE57 FUSE58 FUSE59 FUSE60 FUSE61 FUSE62 FUSE63
+ fuse_array

* BENCH FUSES, OPEN UNDER THE SELECTED CELL, INTACT ELSEWHERE
Rfuse0 FUSE0 0 1G
Rfuse1 FUSE1 0 50
Rfuse2 FUSE2 0 50
Rfuse3 FUSE3 0 50
Rfuse4 FUSE4 0 50
Rfuse5 FUSE5 0 50
Rfuse6 FUSE6 0 50
Rfuse7 FUSE7 0 50
Rfuse8 FUSE8 0 50
Rfuse9 FUSE9 0 50
Rfuse10 FUSE10 0 50
Rfuse11 FUSE11 0 50
Rfuse12 FUSE12 0 50
Rfuse13 FUSE13 0 50
Rfuse14 FUSE14 0 50
Rfuse15 FUSE15 0 50
Rfuse16 FUSE16 0 50
Rfuse17 FUSE17 0 50
Rfuse18 FUSE18 0 50
Rfuse19 FUSE19 0 50
Rfuse20 FUSE20 0 50
Rfuse21 FUSE21 0 50
Rfuse22 FUSE22 0 50
Rfuse23 FUSE23 0 50
Rfuse24 FUSE24 0 50
Rfuse25 FUSE25 0 50
Rfuse26 FUSE26 0 50
Rfuse27 FUSE27 0 50
Rfuse28 FUSE28 0 50
Rfuse29 FUSE29 0 50
Rfuse30 FUSE30 0 50
Rfuse31 FUSE31 0 50
Rfuse32 FUSE32 0 50
Rfuse33 FUSE33 0 50
Rfuse34 FUSE34 0 50
Rfuse35 FUSE35 0 50
Rfuse36 FUSE36 0 50
Rfuse37 FUSE37 0 50
Rfuse38 FUSE38 0 50
Rfuse39 FUSE39 0 50
Rfuse40 FUSE40 0 50
Rfuse41 FUSE41 0 50
Rfuse42 FUSE42 0 50
Rfuse43 FUSE43 0 50
Rfuse44 FUSE44 0 50
Rfuse45 FUSE45 0 50
Rfuse46 FUSE46 0 50
Rfuse47 FUSE47 0 50
Rfuse48 FUSE48 0 50
Rfuse49 FUSE49 0 50
Rfuse50 FUSE50 0 50
Rfuse51 FUSE51 0 50
Rfuse52 FUSE52 0 50
Rfuse53 FUSE53 0 50
Rfuse54 FUSE54 0 50
Rfuse55 FUSE55 0 50
Rfuse56 FUSE56 0 50
Rfuse57 FUSE57 0 50
Rfuse58 FUSE58 0 50
Rfuse59 FUSE59 0 50
Rfuse60 FUSE60 0 50
Rfuse61 FUSE61 0 50
Rfuse62 FUSE62 0 50
Rfuse63 FUSE63 0 50

.save i(vbl) v(vdd) v(wl0) v(wl1)
.control
set num_threads=1
tran 0.1n 600n
meas tran i_bl avg i(vbl) from=500n to=600n
meas tran v_wl0 avg v(wl0) from=500n to=600n
meas tran v_wl1 avg v(wl1) from=500n to=600n
let supply = v(vdd)[0]
if v_wl0 lt 0.9 * supply
  echo "leakage not measured: WL0 at $&v_wl0 V, row 0 not selected"
  quit 1
end
if v_wl1 gt 0.1 * supply
  echo "leakage not measured: WL1 at $&v_wl1 V, row 1 not held low"
  quit 1
end
let i_leak_ua = -i_bl * 1e6
echo "i_leak_ua = $&i_leak_ua"
.endc
.end
