# PFD drawn: UP and DN pulses swallowed on the extracted netlist

- Symptom: on the first extracted netlists the bench found no UP pulse at any corner (the measure
  found nothing; `signoff sim signoff/pfd.toml pfd --corner tt`, commits ebcd557 and 292b51f). At tt
  QU rose to 1.45 V only, and UPI fell to 0.76 V, before the reset cleared the flop.
- Cause: the drawn wires. The first layout put 47 fF on RSTB, 21 fF on QU and 27 fF on UPI (5, 1
  and 1 fF were estimated). QU rose through a 1.2 um pull-up into its wire and the AOI's gates, the
  AOI fired half-way up, and the OAI could not pull UPI's wire down inside the pulse. In that regime
  the widths jump with a few fF: UP and DN differed by up to 89 ps (runs on the extracted netlist
  with sizes varied, commit 5b74d30).
- Fix: the UP and DN drivers moved beside their gating and the critical tracks were pinned
  symmetric about the reset track (commits 028bdeb, a44bbfa, 5b74d30); the OAI pull-downs went to
  2 um and its series pull-ups to 4 um; the Q pull-ups (XMU23, XMD23) to 4 um and the AOI stacks
  to 4 um, so QU and QD swing to 1.68 and 1.63 V at ff_cold before the reset (on the extraction
  of 5b74d30; these sizes are commit caf2787).
- Run that showed the fix: `signoff sim signoff/pfd.toml pfd --corner C` on caf2787: pulses at
  every corner, UP and DN within 28 ps. The price is the overlap: see the note on the drawn
  overlap over its limit.
