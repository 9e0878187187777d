# Chain: held DN runs slower than held UP (open)

- Symptom: held DN runs 12 % slower than held UP at tt (dt_dn_ns 19.6 against dt_ns 17.2) and 31 %
  slower at ss_hot (22.6 against 15.6), so the sink and source are not matched where the chain
  rests, and the overlap leaves a net charge that depends on the position (chain bench, chain
  group at tt and ss_hot, commit 8717240).
- Suspected cause, not confirmed: XP sits about 0.3 V under VDD (1.50 V at tt), and the low-Vt PMOS switch needs about
  0.15 V, so the source's path leaves saturation for B above about 1.35 V, inside the window that
  reaches VHI = 1.40 V (1.33 V against XP about 1.41 V at ss_hot, 1.71 V). The NMOS side has room
  (XN about 0.16 V, VLO 0.38 V).
- Tried: the source W = 16 um, its switches and the VL diode twice as wide, and XRL cut to 9 kOhm
  so that XP sits about 0.1 V higher: dt_dn stayed at 19.57 ns at tt (development run of the
  bench's held-DN deck on that netlist, build/dev/fix). The source's window is therefore not the
  cause, or not the only one.
- Fix: open; next, the held-DN deck's steering gates G3 and G4 and the VM rail during the hold.
- Redesign (steering in refcur, note on steering-gate runts, attempt 7): the four currents sit in
  refcur and the cell's B reaches them through a transmission gate. Held DN and UP: 18.40 and
  18.27 ns at tt, 21.11 and 19.42 ns at ss_hot (DN 9 % slower), 15.95 and 16.59 ns at ff_cold
  (chain group, commit ef25773, runs a4g_tt, a4g_ss_hot, a4g_ff_cold). Met at tt; the ss_hot gap is open.
