# VCO: a replica of the ring's switches does not cancel the drift, because the supply sets it

- Symptom: with the ring's current taken from a replica of its own switch pair over a
  res_high_po (design review R29, R42), the drift at a fixed code grew at ff_cold from 21 to
  about 30 % and stayed near 12 % at ss_hot code 0. The bias leaf was not changed.
- Cause: at a fixed current the ring's rise of frequency with heat is set mostly by the supply,
  and only a little by the process. A replica's voltage falls with heat by about the same
  amount at every corner, and by the most at ff, where its voltage is smallest. The ring at ff
  (1.89 V) needs a current that is nearly flat over temperature, while the ring at ss (1.71 V)
  needs one that falls by about 11 %. No voltage of a replica stage gives that difference.
- Fix: none kept. The committed bias (PTAT and Vgs/R) stays, with its drift of 5.5 / 8.1 % at
  tt, 12.1 / 2.2 % at ss_hot and 11.6 / 21.0 % at ff_cold (codes 0 / 3, CI run of commit
  152f4a6).

## Runs

Every figure below comes from the VCO bench's own deck (`meas_vco._run_set`: bias leaf, vco
level, both output buffers, B on the chain's rails at mid-chain, position 12) on commit
dacb377, with the bias leaf replaced by the candidate. These are design runs, so only codes 0
and 3 were simulated, at −40, 27 and 125 °C on each corner's models. With the committed bias
this deck gives the CI figures again (tt: 5.5 / 8.1 %). The slope is f(125 °C) − f(−40 °C) over
f(27 °C).

### The ring at a fixed current

An ideal 10 uA feeds the VRP and VRN masters.

| Models, supply | Slope, code 0 | Slope, code 3 | Unit current that centres both |
|---|---|---|---|
| tt, 1.80 V | +12.8 | −1.0 | −6.5 |
| ss, 1.71 V | +16.3 | +3.9 | −11.2 |
| ff, 1.89 V | +7.6 | −6.6 | −0.5 |
| ff models, 1.71 V | +12.4 | −0.5 | |
| ss models, 1.89 V | +11.0 | −2.5 | |

All figures are in %. The last column is the unit current's own slope that puts codes 0 and 3
the same distance either side of flat. It uses the measured sensitivity of f to the unit
current between 10 and 14 uA, which is 1.07 at code 0 and 0.74 at code 3. When the supplies
are swapped, ff and ss models behave almost alike (12.4 against 11.0 % at code 0). The spread
between codes 0 and 3 is 12 to 14 points at every corner, so at most about 3 points either way
of the centring slope are left for the 10 % target.

### Replica voltages

These are DC sweeps of single devices at 50 uA per um of NMOS width.

| Element | tt | ss | ff |
|---|---|---|---|
| switch pair held on, gates on the opposite rails (NMOS lvt W 3, PMOS W 6, L 0.15) | −20.9 | −19.5 | −21.7 |
| NMOS lvt switch as a diode | −13.9 | −12.2 | −15.8 |
| PMOS switch as a diode | −39.0 | −35.0 | −43.7 |
| res_high_po, at a fixed current | +8.9 | +8.9 | +8.9 |

These are slopes of the voltage from −40 to 125 °C, in %. Every replica voltage falls with heat
by the most at ff. The ring needs the reverse order.

### Attempts

Each attempt uses the same circuit. The replica is the on-switch pair (NMOS lvt W 0.42 with its
gate on VDDA, PMOS W 0.84 with its gate on the replica's low node, L 0.15), fed 4 units of the
current from VDDA. An OTA (PMOS pair, 10 uA tail from VBP) holds the foot of a res_high_po at
the replica's low node, so I = V_rep/R. The ring's unit is this current plus a share of the beta
multiplier's PTAT current (2 of XMP1's units, about 2.9 uA at tt, 28 % of the unit). The drift figures are for codes 0 / 3, in %.

| Attempt | R | Unit current at 27 °C, tt / ss_hot / ff_cold | Its slope | Drift tt | Drift ss_hot | Drift ff_cold |
|---|---|---|---|---|---|---|
| 1 | 170 um (about 180 k) | 10.3 / 9.1 / 13.5 uA | −14.3 / −8.2 / −17.6 % | 6.2 / 13.3 | 11.9 / 1.7 | 26.7 / 29.2 |
| 2: a smaller replica share | 210 um | 10.0 / 7.7 / 13.2 uA | −17.5 / −4.7 / −18.6 % | 9.7 / 15.7 | 18.1 / 7.5 | 27.3 / 30.0 |
| 3: the PMOS switch at full gate drive (gate on VSS) | 170 um | the loop did not hold | −55 to −75 % | | | |

- In attempt 3 the OTA railed. The resistor's foot sat at 0.06 to 0.13 V against the replica's
  0.6 to 0.8 V, because the PMOS at full drive is too strong to set a voltage.
- A first layout of attempt 1, with the replica hung from VSS and an NMOS-input OTA, settled
  in a second state. Its pair had its drains at 0.48 V under inputs at 1.7 V, so it sat in
  triode and gave full current.
- Best: attempt 1. Its worst drift, 29.2 % at ff_cold code 3, is worse than the committed
  bias's 21.0 %.

Open: the ring's own dependence on the supply. A current whose slope over temperature rises
with VDD by about 5 points per 0.18 V is needed. The ring's supply could also be regulated, so
that the drift at a fixed current stops depending on the corner's supply. Neither was tried.
