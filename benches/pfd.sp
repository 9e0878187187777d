* pfd: reset overlap, REF and FB rising together, into the pump and refcur
VDDD vddd 0 {vdd}
VDDA vdda 0 {vdd}
* bias: 10 uA into a unit nfet stands in for VBN
IBN vdda vbn 10u
XNB vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
* REF and FB through kit inverters, rising together at 2, 12, 22, 32 ns; the third pair is measured
VREFS refs 0 PULSE({vdd} 0 2n 30p 30p 4.97n 10n)
VFBS fbs 0 PULSE({vdd} 0 2n 30p 30p 4.97n 10n)
XIR refs 0 0 vddd vddd ref sky130_fd_sc_hd__inv_2
XIF fbs 0 0 vddd vddd fb sky130_fd_sc_hd__inv_2
VINIT init 0 PWL(0 {vdd} 1n {vdd} 1.03n 0)
VHOLD hold 0 0
VFUP fup 0 0
VLOCK lock 0 0
XP ref fb init hold fup lock up upb dn dnb vddd 0 pfd
* loads: the pump at its middle tap, refcur at its middle tap
VC0 c0 0 0
VC1 c1 0 0
VC2 c2 0 0
VC3 c3 0 {vdd}
XC up upb dn dnb ref fb vbn c0 c1 c2 c3 prop vdda 0 cp
XR up dn vbn c0 c1 c2 c3 0 le lo vlo vhi vdda 0 refcur
* chain lines: 24 cells' switches
CLE le 0 50f
CLO lo 0 50f
.control
set num_threads=1
tran 2p 40n 0 5p
let half = v(vddd)[0]/2
meas tran wu TRIG v(up) VAL=$&half TD=20n RISE=1 TARG v(up) VAL=$&half TD=20n FALL=1
meas tran wd TRIG v(dn) VAL=$&half TD=20n RISE=1 TARG v(dn) VAL=$&half TD=20n FALL=1
let wn = 1e12*(wu + wd - abs(wu - wd))/2
let wx = 1e12*(wu + wd + abs(wu - wd))/2
let wdiff = 1e12*(wu - wd)
echo "overlap_ps = $&wn"
echo "overlap_ps = $&wx"
echo "updn_diff_ps = $&wdiff"
.endc
.end
