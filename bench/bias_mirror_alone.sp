bias_mirror alone: current into the fuse-side and reference-side loads, each sense node loaded by 2 kOhm and the preamp's input
.include ../ip/bias_mirror.spice
.include ../ip/preamp.spice

* SUPPLIES AND ENABLES
Vdd VDD 0 {vdd}
Ven drive_en 0 {vdd}
Ren drive_en EN 500
Venb drive_enb 0 0
Renb drive_enb ENB 500
Vsel drive_sel 0 0
Rsel drive_sel SEL_HI 500

* BIAS SINK, 10 UA WITH FINITE OUTPUT RESISTANCE
Ibias IBIAS 0 10u
Rbias_out IBIAS 0 20Meg
Xbias VDD 0 IBIAS EN ENB SEL_HI SNF SNR VBP VBPC bias_mirror

* SENSE NODE LOADS AND THE PREAMP AS THE NEXT STAGE
Rsnf SNF 0 2k
Rsnr SNR 0 2k
Xpreamp VDD 0 SNF SNR OUTP OUTN VBP EN preamp

.control
set num_threads=1
op
let i_snf_ua = v(snf) / 2000 * 1e6
let i_snr_ua = v(snr) / 2000 * 1e6
let vclamp = v(xbias.vclamp)
echo "i_snf_ua = $&i_snf_ua"
echo "i_snr_ua = $&i_snr_ua"
echo "vclamp = $&vclamp"
.endc
.end
