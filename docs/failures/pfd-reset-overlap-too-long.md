# PFD: reset overlap of 580 ps

- Symptom: the reset overlap (UP and DN both high when REF and FB rise together) was 580 ps at tt,
  against the plan's 150 to 250 ps.
- Cause: the reset went through two long-channel delay inverters on top of the flops' own delay.
- Fix: the AOI drives the reset directly and the flops' pull-downs are stronger.
- Run that showed the fix: the pump bench's `pump_tran` deck: t_reset_ps 211 at tt, 262 at ss_hot,
  172 at ff_cold.
- Second fix (design review R16: overlap 80 to 200 ps): no delay inverters remain; the AOI's series
  pull-down is W = 4 um and the latches' reset pull-ups W = 2 um. Overlap as the chain bench reads
  it behind the real pfd (pfd_overlap_ps): 156 ps at tt, 190 ps at ss_hot (chain group, commit
  8717240).
