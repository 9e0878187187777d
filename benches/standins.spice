* Behavioural stand-ins of Sielto's loop: a bench aid, never part of the product netlist.
* Same ports as spice/sielto.spice. The loop closes here first, so that the loop bench and the
* model can be checked before the transistor blocks exist, and so that a transistor block can be
* swapped in against a known loop. Parameters are the loop's design centre: Icp 200 uA on Cp 0.5 pF, dt 18 ns, 800 MHz at cell 12.3 of the chain with
* 2^(1/24) a cell, Kp 15 % of f per volt, reset overlap 200 ps; XSPICE delays are set explicitly.
.subckt sielto_bhv REF EN INIT HOLD FUP LOCK PRE0 PRE1 PRE2 PRE3 PRE4 PRE5 PRE6 PRE7 PRE8 PRE9 PRE10 PRE11 PRE12 PRE13 PRE14 PRE15 PRE16 PRE17 PRE18 PRE19 PRE20 PRE21 PRE22 PRE23
+ BAND0 BAND1 CPT0 CPT1 CPT2 CPT3 RCT0 RCT1 RCT2 RCT3 RATIO0 RATIO1 RATIO2
+ CLK_OUT FB CLK_CTRL CLK_WD A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 A16 A17 A18 A19 A20 A21 A22 A23 VDDA VDDD VSS
.param icp=200u cp=0.5p dts=18n f0=560e6 kpsh=0.15 ndiv=8
* PFD: two flops reset through an AND with 200 ps delay; INIT, HOLD and FUP as in the transistor PFD.
.model sb_adc adc_bridge(in_low='0.4*vdd' in_high='0.6*vdd' rise_delay=1p fall_delay=1p)
.model sb_dac dac_bridge(out_low=0 out_high='vdd' t_rise=20p t_fall=20p)
.model sb_dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
.model sb_rst d_and(rise_delay=200p fall_delay=20p)
.model sb_or d_or(rise_delay=1p fall_delay=1p)
.model sb_and d_and(rise_delay=1p fall_delay=1p)
.model sb_inv d_inverter(rise_delay=1p fall_delay=1p)
.model sb_pu d_pullup
.model sb_div d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=20p fall_delay=20p)
abr [REF FB INIT HOLD FUP] [r f ini hld fup] sb_adc
apu one sb_pu
aup one r NULL rst uq NULL sb_dff
adn one f NULL rst dq NULL sb_dff
aud [uq dq] ud sb_rst
arst [ud ini] rst sb_or
ahn hld nhld sb_inv
afn fup nfup sb_inv
aug [uq nhld] ug sb_and
auo [ug fup] upd sb_or
adg [dq nhld nfup] dnd sb_and
abo [upd dnd] [UP DN] sb_dac
* Proportional pump: Icp on Cp, back to VDD/2 while REF and FB are both low.
Bcp VSS PROP I=icp*(v(UP)-v(DN))/vdd
Cp PROP VSS {cp}
Brs PROP VSS I=(v(REF)<vdd/2 && v(FB)<vdd/2) ? (v(PROP)-vdd/2)/2k : 0
* Chain: position in cells on node pos (1 V a cell), moved by the net pulses UP.DNB and DN.UPB.
Bch VSS pos I=1n/dts*((v(UP)>vdd/2 && v(DN)<vdd/2 ? 1:0) - (v(DN)>vdd/2 && v(UP)<vdd/2 ? 1:0))
Cpos pos VSS 1n
Rpos pos VSS 1T
Bpre pos VSS I=v(INIT)>vdd/2 ? (v(pos)-((v(PRE0)>vdd/2?1:0)+(v(PRE1)>vdd/2?1:0)+(v(PRE2)>vdd/2?1:0)+(v(PRE3)>vdd/2?1:0)+(v(PRE4)>vdd/2?1:0)+(v(PRE5)>vdd/2?1:0)+(v(PRE6)>vdd/2?1:0)+(v(PRE7)>vdd/2?1:0)+(v(PRE8)>vdd/2?1:0)+(v(PRE9)>vdd/2?1:0)+(v(PRE10)>vdd/2?1:0)+(v(PRE11)>vdd/2?1:0)+(v(PRE12)>vdd/2?1:0)+(v(PRE13)>vdd/2?1:0)+(v(PRE14)>vdd/2?1:0)+(v(PRE15)>vdd/2?1:0)+(v(PRE16)>vdd/2?1:0)+(v(PRE17)>vdd/2?1:0)+(v(PRE18)>vdd/2?1:0)+(v(PRE19)>vdd/2?1:0)+(v(PRE20)>vdd/2?1:0)+(v(PRE21)>vdd/2?1:0)+(v(PRE22)>vdd/2?1:0)+(v(PRE23)>vdd/2?1:0)))*1 : 0
BA0 A0 VSS V=v(pos)>0+0.5?vdd:0
BA1 A1 VSS V=v(pos)>1+0.5?vdd:0
BA2 A2 VSS V=v(pos)>2+0.5?vdd:0
BA3 A3 VSS V=v(pos)>3+0.5?vdd:0
BA4 A4 VSS V=v(pos)>4+0.5?vdd:0
BA5 A5 VSS V=v(pos)>5+0.5?vdd:0
BA6 A6 VSS V=v(pos)>6+0.5?vdd:0
BA7 A7 VSS V=v(pos)>7+0.5?vdd:0
BA8 A8 VSS V=v(pos)>8+0.5?vdd:0
BA9 A9 VSS V=v(pos)>9+0.5?vdd:0
BA10 A10 VSS V=v(pos)>10+0.5?vdd:0
BA11 A11 VSS V=v(pos)>11+0.5?vdd:0
BA12 A12 VSS V=v(pos)>12+0.5?vdd:0
BA13 A13 VSS V=v(pos)>13+0.5?vdd:0
BA14 A14 VSS V=v(pos)>14+0.5?vdd:0
BA15 A15 VSS V=v(pos)>15+0.5?vdd:0
BA16 A16 VSS V=v(pos)>16+0.5?vdd:0
BA17 A17 VSS V=v(pos)>17+0.5?vdd:0
BA18 A18 VSS V=v(pos)>18+0.5?vdd:0
BA19 A19 VSS V=v(pos)>19+0.5?vdd:0
BA20 A20 VSS V=v(pos)>20+0.5?vdd:0
BA21 A21 VSS V=v(pos)>21+0.5?vdd:0
BA22 A22 VSS V=v(pos)>22+0.5?vdd:0
BA23 A23 VSS V=v(pos)>23+0.5?vdd:0
* VCO: a quadrature oscillator at f = f0 2^(pos/24) (1 + kpsh (PROP - VDD/2)), amplitude held at 1.
Bx VSS x I=1n*(-6.2831853*f0*pow(2,v(pos)/24)*(1+kpsh*(v(PROP)-vdd/2))*v(y) + 2e8*(1-v(x)*v(x)-v(y)*v(y))*v(x))
Cx x VSS 1n
Rx x VSS 1T
By VSS y I=1n*(6.2831853*f0*pow(2,v(pos)/24)*(1+kpsh*(v(PROP)-vdd/2))*v(x) + 2e8*(1-v(x)*v(x)-v(y)*v(y))*v(y))
Cy y VSS 1n
Ry y VSS 1T
Bkick VSS x I=time<0.2n ? 5m : 0
Bout CLK_OUT VSS V=vdd/2*(1+tanh(30*(v(x)-0.05)))
* Divider: /8 with FB high 4 VCO cycles.
abk [CLK_OUT] [ck] sb_adc
adv ck fbd sb_div
abf [fbd] [FB] sb_dac
BCC CLK_CTRL VSS V=0
BCW CLK_WD VSS V=0
.ends sielto_bhv
