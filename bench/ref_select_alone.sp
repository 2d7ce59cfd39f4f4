ref_select alone: resistance from SNR to VSS of each tap at the 100 uA read current
.include ../ip/ref_select.spice
.include ../ip/bias_mirror.spice
.include ../ip/preamp.spice

* SUPPLIES AND ENABLES
Vdd VDD 0 {vdd}
Ven drive_en 0 {vdd}
Ren drive_en EN 500
Venb drive_enb 0 0
Renb drive_enb ENB 500

* READ CURRENT, 100 UA WITH 1 MOHM OUTPUT RESISTANCE
Iread 0 SNR 100u
Rread_out SNR 0 1Meg

* SELECTS THROUGH 500 OHM
Vsel_lo drive_lo 0 0
Rsel_lo drive_lo SEL_LO 500
Vsel_nom drive_nom 0 0
Rsel_nom drive_nom SEL_NOM 500
Vsel_hi drive_hi 0 0
Rsel_hi drive_hi SEL_HI 500

Xref VDD 0 SNR SEL_LO SEL_NOM SEL_HI ref_select

* NEXT STAGE, THE PREAMP'S INN, WITH ITS BIAS FROM BIAS_MIRROR
* The mirror's own sense outputs sit on 2 kOhm loads and stay apart from SNR.
Ibias IBIAS 0 10u
Rbias_out IBIAS 0 20Meg
Xbias VDD 0 IBIAS EN ENB 0 snf_bias snr_bias VBP VBPC bias_mirror
Rsnf_bias snf_bias 0 2k
Rsnr_bias snr_bias 0 2k
Vinp drive_inp 0 0.23
Rinp drive_inp INP 2k
Xpreamp VDD 0 INP SNR OUTP OUTN VBP EN preamp

.control
set num_threads=1
let r_out = 1e6
let i_src = 100e-6
* loop vectors live in the const plot, so every op keeps them
let supply = 0

* SUPPLY LEVEL OF THE CORNER, FROM A FIRST OPERATING POINT
op
let supply = v(vdd)

* ONE TAP AT A TIME
alter vsel_lo dc = $&supply
op
let r_lo_ohm = v(snr) / (i_src - v(snr) / r_out)
echo "r_lo_ohm = $&r_lo_ohm"
alter vsel_lo dc = 0
alter vsel_nom dc = $&supply
op
let r_nom_ohm = v(snr) / (i_src - v(snr) / r_out)
echo "r_nom_ohm = $&r_nom_ohm"
alter vsel_nom dc = 0
alter vsel_hi dc = $&supply
op
let r_hi_ohm = v(snr) / (i_src - v(snr) / r_out)
echo "r_hi_ohm = $&r_hi_ohm"
.endc
.end
