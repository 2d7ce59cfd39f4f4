efuse_read column select break-before-make at address changes
.include ../ip/column_mux.spice
.include ../ip/fuse_array.spice
.param vdd_on=0

* SUPPLIES
Vdd VDD 0 {vdd}
Ven drive_en 0 {vdd}
Ren drive_en EN 500

* ADDRESS A0 AND A3 THROUGH 500 OHM, 200 PS EDGES: COLUMN 0, 1, 0, 9, 0
Va0 drive_a0 0 pwl(0 0 20n 0 20.2n {vdd} 60n {vdd} 60.2n 0 100n 0 100.2n {vdd} 140n {vdd} 140.2n 0)
Ra0 drive_a0 A0 500
Va3 drive_a3 0 pwl(0 0 100n 0 100.2n {vdd} 140n {vdd} 140.2n 0)
Ra3 drive_a3 A3 500

* MUX LOADED BY THE ARRAY, ROW 0 SELECTED, 200 OHM FUSES, SNF HELD NEAR THE NORMAL SENSE LEVEL
Xcolumn VDD 0 A0 0 0 A3 EN SNF BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 column_mux
Xarray 0 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 VDD 0 0 0
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 FUSE5 FUSE6 FUSE7 FUSE8 FUSE9 FUSE10 FUSE11 FUSE12 FUSE13 FUSE14 FUSE15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ fuse_array
Rfuse0 FUSE0 0 200
Rfuse1 FUSE1 0 200
Rfuse9 FUSE9 0 200
Vsense drive_snf 0 0.25
Rsense drive_snf SNF 2.5k

.save v(xcolumn.sel0) v(xcolumn.sel0_b) v(xcolumn.sel1) v(xcolumn.sel1_b) v(xcolumn.sel9) v(xcolumn.sel9_b)
.csparam supply={vdd}
.control
set num_threads=1
tran 0.02n 180n 0 0.02n
let on_n = 0.3
let on_p = supply - 0.3

* a TG conducts while its NMOS gate is above 0.3 V or its PMOS gate below VDD - 0.3 V
let tg0 = (v(xcolumn.sel0) gt on_n) + (v(xcolumn.sel0_b) lt on_p)
let tg1 = (v(xcolumn.sel1) gt on_n) + (v(xcolumn.sel1_b) lt on_p)
let tg9 = (v(xcolumn.sel9) gt on_n) + (v(xcolumn.sel9_b) lt on_p)
let both = ((tg0 gt 0) * (tg1 gt 0)) + ((tg0 gt 0) * (tg9 gt 0)) + ((tg1 gt 0) * (tg9 gt 0))
if vecmax(tg0) = 0
  echo "break-before-make not measured: column 0 never selected"
  quit 1
end
if vecmax(tg1) * vecmax(tg9) = 0
  echo "break-before-make not measured: column 1 or 9 never selected"
  quit 1
end

* GAP AT EACH CHANGE: FROM THE OLD TG'S LAST CONDUCTION TO THE NEW TG'S FIRST
compose changes values 20n 60n 100n 140n
compose olds values 0 1 0 9
compose news values 1 0 9 0
let index_all = vector(length(time))
let gap_least = 1
let change = 0
while change lt length(changes)
  let window = (time gt changes[change]) * (time lt changes[change] + 30n)
  let old_on = window * ((olds[change] = 0) * (tg0 gt 0) + (olds[change] = 1) * (tg1 gt 0) + (olds[change] = 9) * (tg9 gt 0))
  let new_on = window * ((news[change] = 0) * (tg0 gt 0) + (news[change] = 1) * (tg1 gt 0) + (news[change] = 9) * (tg9 gt 0))
  if vecmax(new_on) = 0
    echo "break-before-make not measured: new column of change $&change never conducts"
    quit 1
  end
  if vecmax(old_on) = 0
    echo "break-before-make not measured: old column of change $&change never conducts"
    quit 1
  end
  let last_old = vecmax(old_on * index_all)
  let first_new = length(time) - vecmax(new_on * (length(time) - index_all))
  let gap = time[first_new] - time[last_old]
  if gap lt gap_least
    let gap_least = gap
  end
  let change = change + 1
end
let bbm_ns = gap_least * 1e9
echo "bbm_ns = $&bbm_ns"
wrdata column_bbm.txt v(xcolumn.sel0) v(xcolumn.sel0_b) v(xcolumn.sel1) v(xcolumn.sel1_b)
.endc
.end
