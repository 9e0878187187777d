# VCO: the ring sat still for 2.7 us after a supply ramp

- Symptom: in the start-up run (supply ramp from 0 V in 200 ns, `uic`, bias and VCO, code 0, chain
  empty, PROP at VDD/2 − 0.4 V) OUTP − OUTN stayed at a static +0.5 V until 2.75 us and only then
  began to oscillate, at tt.
- Cause: VRP's filter capacitor goes to VDDA, so VRP rises with the supply and the ring's PMOS
  mirrors carry no current. The VRP master is a diode fed by 10 uA, which slews the 2.6 pF filter
  down by about 1.4 V only through the 500 kohm filter resistor (τ 1.3 us). A ring with no current
  has no defined state: its nodes float where the ramp left them. The first loop's start from
  `uic` met the same node.
- Fix: in the bias, a timer (a weak pull-up charging 0.8 pF) keeps two switches across the ring's
  filter resistors closed for about 1 us after EN or the supply rises; VRN and VRP then follow
  their masters at the masters' own slew, and the ring starts with its current.
- Run that showed it: the VCO bench's start-up deck (`meas_vco.startup`) at tt with a 6 us stop:
  oscillation from 2.75 us before the fix; after it 0.81 us at tt and 0.93 us at ss_hot (design
  runs of the same deck on the corner's models); with the VCO bench on commit c1720bf
  (`SIELTO_GROUPS=vco signoff sim signoff/sielto.toml blocks --corner C`) `startup_ns` is 836 /
  995 / 692 ns at tt / ss_hot / ff_cold, `startup_ok` 1 at each.
- Still slow-ish: VRP's master slews 2.6 pF at 10 uA, about 0.4 us of the 0.8 us. A boost of the
  masters' current during the first part of the timer would start the ring within about 0.3 us.
