column_mux on-resistance: selected path from SNF to the farthest bit line against the replica path of ref_select at the read current
.include ../ip/column_mux.spice
.include ../ip/fuse_array.spice
.include ../ip/ref_select.spice
.include ../ip/bias_mirror.spice
.include ../ip/preamp.spice

* SUPPLY AND ENABLES
Vdd VDD 0 {vdd}
Ven drive_en 0 {vdd}
Ren drive_en EN 500
Venb drive_enb 0 0
Renb drive_enb ENB 500

* ADDRESS 0000 THROUGH 500 OHM, COLUMN 0 (FARTHEST FROM THE COMMON TG)
Va0 drive_a0 0 0
Ra0 drive_a0 A0 500
Va1 drive_a1 0 0
Ra1 drive_a1 A1 500
Va2 drive_a2 0 0
Ra2 drive_a2 A2 500
Va3 drive_a3 0 0
Ra3 drive_a3 A3 500

* READ CURRENTS, 100 UA EACH WITH 1 MOHM OUTPUT RESISTANCE
Isnf 0 SNF 100u
Rsnf_out SNF 0 1Meg
Isnr 0 SNR 100u
Rsnr_out SNR 0 1Meg

* FUSE PATH, MUX AND ARRAY WITH ROW 0 ON THROUGH 500 OHM
* The selected fuse is set to the 2 kOhm tap's own resistance in the control block, so that the
* bit line sits at the replica's level. Every other fuse is intact.
Xcolumn VDD 0 A0 A1 A2 A3 EN SNF BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 column_mux
Vwl drive_wl 0 {vdd}
Rwl drive_wl WL0 500
Xarray 0 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 WL0 0 0 0
+ FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 FUSE5 FUSE6 FUSE7 FUSE8 FUSE9 FUSE10 FUSE11 FUSE12 FUSE13 FUSE14 FUSE15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ fuse_array
Rfuse0 FUSE0 0 2k
Rfuse1 FUSE1 0 100
Rfuse2 FUSE2 0 100
Rfuse3 FUSE3 0 100
Rfuse4 FUSE4 0 100
Rfuse5 FUSE5 0 100
Rfuse6 FUSE6 0 100
Rfuse7 FUSE7 0 100
Rfuse8 FUSE8 0 100
Rfuse9 FUSE9 0 100
Rfuse10 FUSE10 0 100
Rfuse11 FUSE11 0 100
Rfuse12 FUSE12 0 100
Rfuse13 FUSE13 0 100
Rfuse14 FUSE14 0 100
Rfuse15 FUSE15 0 100

* REPLICA PATH, 2 KOHM TAP SELECTED THROUGH 500 OHM
Vsel_lo drive_lo 0 0
Rsel_lo drive_lo SEL_LO 500
Vsel_nom drive_nom 0 {vdd}
Rsel_nom drive_nom SEL_NOM 500
Vsel_hi drive_hi 0 0
Rsel_hi drive_hi SEL_HI 500
Xref VDD 0 SNR SEL_LO SEL_NOM SEL_HI ref_select

* NEXT STAGE, THE PREAMP ON SNF AND SNR, WITH ITS BIAS FROM BIAS_MIRROR
* The mirror's own sense outputs sit on 2 kOhm loads and stay apart from SNF and SNR.
Ibias IBIAS 0 10u
Rbias_out IBIAS 0 20Meg
Xbias VDD 0 IBIAS EN ENB 0 snf_bias snr_bias VBP VBPC bias_mirror
Rsnf_bias snf_bias 0 2k
Rsnr_bias snr_bias 0 2k
Xpreamp VDD 0 SNF SNR OUTP OUTN VBP EN preamp

.control
set num_threads=1
let i_src = 100e-6
let r_out = 1e6
* kept in the const plot, so the second op still sees it
let r_tap = 0

* FUSE SET TO THE TAP'S RESISTANCE, FROM A FIRST OPERATING POINT
op
let r_tap = v(xref.nom_3) / (i_src - v(snr) / r_out)
alter rfuse0 = $&r_tap
op

* BOTH PATHS AT THE SAME CURRENT
let i_fuse = i_src - v(snf) / r_out
let i_ref = i_src - v(snr) / r_out
let r_mux_ohm = (v(snf) - v(bl0)) / i_fuse
let r_rep_ohm = (v(snr) - v(xref.nom_2)) / i_ref
let ron_error_pct = (r_mux_ohm / r_rep_ohm - 1) * 100
let v_bl = v(bl0)
let v_nom_2 = v(xref.nom_2)
echo "r_tap_ohm = $&r_tap"
echo "v_bl = $&v_bl"
echo "v_nom_2 = $&v_nom_2"
echo "r_mux_ohm = $&r_mux_ohm"
echo "r_rep_ohm = $&r_rep_ohm"
echo "ron_error_pct = $&ron_error_pct"
.endc
.end
