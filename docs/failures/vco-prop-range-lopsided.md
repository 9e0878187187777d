# VCO: proportional range lopsided

- Symptom: the proportional path moved code 0 by -85/+25 MHz across PROP's working range.
- Cause: the tail current source of the PROP transconductor went into triode at PROP's low end.
- Fix: a tail-less degenerated pair on PROP with a matched copy on VDD/2 subtracted.
- Run that showed the fix: the VCO bench at tt: Kp 115 MHz/V at the 800 MHz point, linear to
  0.97-1.01 over +-0.32 V.
