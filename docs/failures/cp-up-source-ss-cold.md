# Pump: the UP source lost 16 % at ss and −40 °C

- Symptom: at the crossing ss_cold (ss, 1.71 V, −40 °C, res and cap high) the UP current was
  164 uA against 196 uA of DN, and the pump's systematic offset was 67.7 ps against the ±50 ps of
  the pump's offset row (`make crossings`, before this fix). At ff_hot_1v71 UP was 11 % high.
- Cause: the UP switch XPS1 (pfet_01v8 W=6 L=0.15, Vth highest at ss and cold) dropped 0.51 V at
  200 uA, which left the UP source XPU (lvt, L=0.5) 0.35 V of Vsd at a Vsg of 0.80 V: out of
  saturation, and at L=0.5 its output conductance took the rest.
- Attempts, each an operating point of the pump alone at ss_cold (UP into PROP at VDD/2; DN 195.7 uA):

| Attempt | UP current | UP drain DU |
|---|---|---|
| as drawn: switches W=6, XP4/XPU W=4 L=0.5 | 164.4 uA | 1.365 V |
| switches W=12 | 173.7 uA | 1.274 V |
| switches W=16 | 176.3 uA | 1.245 V |
| switches W=12, XP4/XPU W=8 L=1 | 188.6 uA | 1.284 V |
| as the last, XP4 W=8.25 (fix) | 182.9 uA (bench) | |

- Fix: UP switches W=12, UP master and source at L=1 (W=8, as the DN sink's length), the master
  3 % wider for its larger Vsd, which balances UP and DN at the signed-off corners (DC: −0.3 % at tt,
  +0.6 % at ss_hot, +0.2 % at ff_cold; −6.6 % at ss_cold and +4.2 % at ff_hot_1v71).
- Run that showed the fix: `SIELTO_JOBS=2 python3 benches/crossings.py ss_cold`: Icp 182.9 uA,
  pump_offset_sys_ps 27.9 ps (from 67.7), overlap 269.5 ps (the pfd's, unchanged).
