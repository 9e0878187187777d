# PFD drawn: UPB's and DNB's low pulse lost at ff_cold

- Symptom: with the overlap trimmed to 83 to 89 ps at ff_cold on the extracted netlist, UPB and DNB
  did not cross half the supply at all there (114 and 96 ps at tt). Run: a copy of the `pfd` bench
  reading UPB's and DNB's low pulses, on the drawn PFD at commit 8183e97.
- Cause: UPB's path (inverter, pass gate, inverter) is slower than UP's, as the earlier runt note
  found; its low pulse is narrower than UP's high pulse, and near 80 ps it no longer forms.
- Fix: the edge that starts UPB's low pulse made faster: XMO8, XMO20 (the first stage's pull-up)
  2 to 2.5 um and XMO11, XMO23 (the drivers' pull-down) 3 to 4 um; the OAI's pull-ups 5.35 um
  and REF's dummy 0.85 / 1.3 um to hold UP and DN inside the row.
- Run that showed the fix: the same reading on 1fcf6e4: UPB and DNB 79.8 to 82.2 ps at ff_cold,
  136.7 to 148.8 ps at tt, 158.7 to 178.0 ps at ss_hot.
