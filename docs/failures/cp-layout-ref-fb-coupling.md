# Pump layout: REF and FB loaded unequally by the reset lines

- Symptom: the compacted pump, driven by the PFD branch's drawn PFD (its commit b66e34a), had an
  offset of 32.2 / 29.5 / 48.0 ps at tt / ss_hot / ff_cold, against 11.7 / 6.0 / 9.3 ps for the
  schematic pump with the same PFD.
- Cause: the reset NOR's n devices stood at the far end of the n section and its p devices in the
  middle of the p section, so REF, FB, RS and RSB ran on four neighbouring tracks for 115 um: 13 fF
  from REF to RS, 11 fF from FB to RSB, 11 fF from REF to FB. RS falls as REF rises and RSB rises
  with FB, so REF's edge carried the larger load and reached the PFD late, a DN excess at
  coincident edges. Removing the capacitances on REF and FB from the extracted netlist took the
  ff_cold offset from 48.4 to 13.4 ps.
- Fix: the NOR and the RSB inverter at the n/p boundary, beside the followers and their drain
  switches (REF to RS 2.1 fF, FB to RS 2.3 fF, REF to FB 0.6 fF); Cp's MIM 11.6 um for the slightly
  longer PROP track.
- Run that showed it: `signoff sim` of the pump bench on a configuration in build/cross with the
  drawn PFD, on commit cbc5640 and on 4c3880b (2.2 / -3.3 / -0.4 ps after the fix).
