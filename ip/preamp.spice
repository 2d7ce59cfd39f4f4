.subckt preamp VDD VSS INP INN OUTP OUTN VBP EN

* TAIL
XMtail TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=12 ad=8.12 as=8.12 pd=60.06 ps=60.06 ; 12 mirror units, 60 uA

* INPUT PAIR
* The pair's n-well is tied to VDD. Its body effect adds VSG, which gives the pair drain room
* above the diode loads when the inputs sit near 0.08 V at margin-low.
XMinp OUTN INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=70 l=1.5 nf=8 ad=12.69 as=12.69 pd=90.4 ps=90.4 ; W x L = 105 um2 for 1.5 mV sigma, W/L set by the sizer
XMinn OUTP INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=70 l=1.5 nf=8 ad=12.69 as=12.69 pd=90.4 ps=90.4 ; W x L = 105 um2 for 1.5 mV sigma, W/L set by the sizer

* LOADS
* The sinks carry 7/8 of each branch, so the diodes see about 4 uA. The gain then needs little
* diode overdrive, which keeps the output low enough for the pair at margin-low (0.08 V in).
XMloadp OUTP OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode at 3.75 uA, near VT
XMloadn OUTN OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode at 3.75 uA, near VT
* Cross-coupled pair at half the diode width cancels half of the diodes' conductance, which doubles
* the gain. It keeps margin-low gain above 3 at ff, 1.62 V, 125 C, where the pair has only about
* 0.18 V of VSD and leaves saturation. At half the diode width it can never latch.
XMcrossp OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half a diode
XMcrossn OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half a diode
XMsinkp OUTP VBNS VSS VSS sky130_fd_pr__nfet_01v8 w=10.5 l=4 nf=3 ad=2.03 as=3.05 pd=15.16 ps=22.73 ; 26.25 uA, long L for matching
XMsinkn OUTN VBNS VSS VSS sky130_fd_pr__nfet_01v8 w=10.5 l=4 nf=3 ad=2.03 as=3.05 pd=15.16 ps=22.73 ; 26.25 uA, long L for matching

* SINK BIAS
XMsbias VBNS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; 2 mirror units, 10 uA
XMsdiode VBNS VBNS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA, the sinks are 2.625x
XMsoff VBNS en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sinks off in standby
XMenbn en_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static
XMenbp en_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; static

.ends preamp
