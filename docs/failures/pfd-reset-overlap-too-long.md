# PFD: reset overlap of 580 ps

- Symptom: the reset overlap (UP and DN both high when REF and FB rise together) was 580 ps at tt,
  against the 150 to 250 ps then aimed at.
- Cause: the reset went through two long-channel delay inverters on top of the flops' own delay.
- Fix: the AOI drives the reset directly and the flops' pull-downs are stronger.
- Run that showed the fix: the pump bench's `pump_tran` deck: t_reset_ps 211 at tt, 262 at ss_hot,
  172 at ff_cold.
- Second fix (design review R16: overlap 80 to 200 ps): no delay inverters remain; the AOI's series
  pull-down is W = 4 um and the latches' reset pull-ups W = 2 um. Overlap as the chain bench reads
  it behind the real pfd (pfd_overlap_ps): 156 ps at tt, 190 ps at ss_hot, 123 ps at ff_cold
  (chain group, commit 8717240). The pump group reads t_reset_ps 178 / 216 / 137 ps at tt /
  ss_hot / ff_cold (`SIELTO_GROUPS=pump signoff sim signoff/sielto.toml blocks --corner C`, same
  commit): its fixture loads the outputs more (the pump and 15 fF each), and ss_hot is 16 ps over
  200 there (open: one more step on the AOI, or lighter output loads).
