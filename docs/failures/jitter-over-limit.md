# Jitter: the estimate misses the row at tt

- Symptom: `rms_ps` = 21.7 ps against the row's 15 ps (ring 15.0, ring bias 15.4, pumps and
  mid-supply 2.5, divider and PFD 0.11 ps); free-running L(1 MHz) −80.0 dBc/Hz against the
  budget's −88. Run: `make jitter` (`signoff sim signoff/sielto.toml jitter --corner tt`) at commit
  9ae5190. After `git merge vco` (commit aa24284, same command): 16.2 ps (ring 4.0, ring bias
  15.5, pumps and mid-supply 2.8, divider and PFD 0.12 ps), L(1 MHz) −89.2 dBc/Hz, flicker corner
  2.9 MHz against 1 MHz.
- Cause: before the retune, the ring's own thermal noise, led by the NMOS starvers; in both, the bias
  devices that sit after the bias leaf's RC filter (vco_bias's VCN diode, band fingers, summing
  diodes, the DAC's fold of VRP), which R14's filter does not reach. The bench's sensitivity of the
  ring is itself an estimate (`docs/failures/jitter-kick-settling.md`).
- Fix: not in the bench. The VCO and its bias belong to the VCO's issue; `docs/jitter.md` lists
  the devices by share and what would bring each in.
