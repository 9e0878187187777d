# Chain: the source leaves saturation in the top of the window (open)

- Symptom: held DN runs 12 % slower than held UP at tt (dt_dn_ns 19.6 against dt_ns 17.2) and 31 %
  slower at ss_hot (22.6 against 15.6), so the sink and source are not matched where the chain
  rests, and the overlap leaves a net charge that depends on the position (chain bench, chain
  group at tt and ss_hot, commit 8717240).
- Cause: XP sits about 0.3 V under VDD (1.50 V at tt), and the low-Vt PMOS switch needs about
  0.15 V, so the source's path leaves saturation for B above about 1.35 V, inside the window that
  reaches VHI = 1.40 V (1.33 V against XP about 1.41 V at ss_hot, 1.71 V). The NMOS side has room
  (XN about 0.16 V, VLO 0.38 V).
- Fix: open. Proposed: the source W = 16 um (Vdsat about 0.1 V), its switches W = 4 um, and XRL
  cut to about 9 kOhm so that XP sits 0.2 V under VDD, with the replica scaled alike.
