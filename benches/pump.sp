* pump: systematic offset of cp driven by the pfd, REF and FB rising together
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
* VBN: 10 uA into a unit nfet
IBN vdda vbn 10u
XNB vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
* REF and FB through kit inverters
VREFN refn 0 PWL(0 {vdd} 1.985n {vdd} 2.015n 0 6.985n 0 7.015n {vdd} 11.985n {vdd} 12.015n 0
+ 16.985n 0 17.015n {vdd} 21.985n {vdd} 22.015n 0 26.985n 0 27.015n {vdd} 31.985n {vdd} 32.015n 0
+ 36.985n 0 37.015n {vdd} 41.985n {vdd} 42.015n 0 46.985n 0 47.015n {vdd} 51.985n {vdd} 52.015n 0
+ 56.985n 0 57.015n {vdd} 61.985n {vdd} 62.015n 0 66.985n 0 67.015n {vdd} 71.985n {vdd} 72.015n 0
+ 76.985n 0 77.015n {vdd})
VFBN fbn 0 PWL(0 {vdd} 1.985n {vdd} 2.015n 0 6.985n 0 7.015n {vdd} 11.985n {vdd} 12.015n 0
+ 16.985n 0 17.015n {vdd} 21.985n {vdd} 22.015n 0 26.985n 0 27.015n {vdd} 32.035n {vdd} 32.065n 0
+ 37.035n 0 37.065n {vdd} 41.935n {vdd} 41.965n 0 46.935n 0 46.965n {vdd} 51.985n {vdd} 52.015n 0
+ 56.985n 0 57.015n {vdd} 62.385n {vdd} 62.415n 0 67.385n 0 67.415n {vdd} 71.585n {vdd} 71.615n 0
+ 76.585n 0 76.615n {vdd})
XIR refn 0 0 vddd vddd ref sky130_fd_sc_hd__inv_2
XIF fbn 0 0 vddd vddd fb sky130_fd_sc_hd__inv_2
* PFD free after 1 ns
VINIT init 0 PWL(0 {vdd} 1n {vdd} 1.03n 0)
VHOLD hold 0 0
VFUP fup 0 0
VLOCK lock 0 0
* middle tap, untrimmed
VC0 c0 0 0
VC1 c1 0 0
VC2 c2 0 0
VC3 c3 0 {vdd}
XP ref fb init hold fup lock up upb dn dnb vddd 0 pfd
XC up upb dn dnb ref fb vbn c0 c1 c2 c3 prop vdda 0 cp
* refcur's gates and wire
CWU up 0 15f
CWUB upb 0 15f
CWD dn 0 15f
CWDB dnb 0 15f
.tran 2p 80n 0 10p
.control
set num_threads=1
run
meas tran a2 FIND v(prop) AT=21.9n
meas tran b2 FIND v(prop) AT=26.5n
meas tran a3 FIND v(prop) AT=31.9n
meas tran b3 FIND v(prop) AT=36.5n
meas tran a4 FIND v(prop) AT=41.85n
meas tran b4 FIND v(prop) AT=46.5n
meas tran a5 FIND v(prop) AT=51.9n
meas tran b5 FIND v(prop) AT=56.5n
let step0_mv = 1e3*((b2 - a2) + (b5 - a5))/2
let gain_uv_per_ps = 1e6*((b3 - a3) - (b4 - a4))/100
let offset_ps = -1e3*step0_mv/gain_uv_per_ps
let step_repeat_mv = 1e3*((b5 - a5) - (b2 - a2))
meas tran a6 FIND v(prop) AT=61.9n
meas tran b6 FIND v(prop) AT=66.5n
meas tran a7 FIND v(prop) AT=71.5n
meas tran b7 FIND v(prop) AT=76.5n
let gain_large_v_per_ns = ((b6 - a6) - (b7 - a7))/0.8
print step0_mv gain_uv_per_ps step_repeat_mv gain_large_v_per_ns offset_ps
.endc
.end
