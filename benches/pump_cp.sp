* pump_cp: Cp at PROP's rest, reset off, UP and DN steered to the dummy; Icp at four codes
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
* second pump: UP on into PROP2 at VDD/2, code set below
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VP2 prop2 0 {vdd/2}
XD vdda 0 dn dnb ref fb vbn d0 d1 d2 d3 prop2 vdda 0 cp
.control
set num_threads=1
ac lin 1 10meg 10meg
let cp_ff = 1e15/(2*pi*1e7*mag(v(prop)))
print cp_ff
op
let icp_k0_ua = i(vp2)*1e6
print icp_k0_ua
let vv = v(vdda)
set vs = $&vv
alter vd0 = $vs
alter vd1 = $vs
alter vd2 = $vs
op
let icp_k7_ua = i(vp2)*1e6
print icp_k7_ua
alter vd0 = 0
alter vd1 = 0
alter vd2 = 0
alter vd3 = $vs
op
let icp_k8_ua = i(vp2)*1e6
print icp_k8_ua
alter vd0 = $vs
alter vd1 = $vs
alter vd2 = $vs
op
let icp_k15_ua = i(vp2)*1e6
print icp_k15_ua
.endc
.end
