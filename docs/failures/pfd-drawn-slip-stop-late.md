# PFD drawn: DN stopped late after a slip

- Symptom: with REF stopped and LOCK high, DN fell 1.6 ns after the FB edge that should end it at
  ss_hot (high time 11.62 ns from the first FB edge without REF, 10.15 ns on main's schematic), and
  the pump group's `pfd_refstop` deck read DN at 1.76 V inside its window after the stop (tt: 1.86
  V). Run: that deck from benches/meas_pump.py through `signoff sim` on the drawn PFD, commit
  4908fd8.
- Cause: the slip path's minimum devices on drawn wires. CK, SS, SLIP and DKB cross 15 to 68 um
  of the row, the clock and the slave were 0.42 um, DKB's NOR pull-downs 0.42 um into the OAI's
  3 um gates, and DNI rose through a 1 um pull-up (XMG18) alone.
- Fix: the clock inverter, master inverter and slave pass gate 1 um (XMS7, XMS8, XMS11, XMS12,
  XMS17, XMS18), SLIP's p stack 2 um, the XB and DKB NORs' pull-downs 1 um, the OAI's XB and DKB
  pull-ups 2 um (XMG12, XMG18, matched).
- Run that showed the fix: the same deck on 8183e97 and 1fcf6e4: DN's high time 10.54, 10.67 and 10.44 ns at
  tt, ss_hot and ff_cold, DN under 4 mV after the stop, DN held until REF returns with LOCK low.
