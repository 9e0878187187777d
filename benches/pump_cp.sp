* pump_cp: Cp at PROP's rest, reset off, UP and DN steered to the dummy
VDDA vdda 0 {vdd}
* VBN: 10 uA into a unit nfet
IBN vdda vbn 10u
XNB vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
VUP up 0 0
VUPB upb 0 {vdd}
VDN dn 0 0
VDNB dnb 0 {vdd}
* REF and FB high: followers off
VREF ref 0 {vdd}
VFB fb 0 {vdd}
* middle tap
VC0 c0 0 0
VC1 c1 0 0
VC2 c2 0 0
VC3 c3 0 {vdd}
* PROP held at VDD/2 through 1 G
RH prop mid 1g
VMID mid 0 {vdd/2}
IAC 0 prop DC 0 AC 1
XC up upb dn dnb ref fb vbn c0 c1 c2 c3 prop vdda 0 cp
.control
set num_threads=1
ac lin 1 10meg 10meg
let cp_ff = 1e15/(2*pi*1e7*mag(v(prop)))
print cp_ff
.endc
.end
