# PFD layout: pads placed from a wrong device origin

- Symptom: the first `signoff run signoff/pfd.toml --only drc,lvs` on the drawn PFD gave 80 KLayout
  m1.2 and 882 Magic met1.2 spacing errors along the p row (LVS matched).
- Cause: the script placed the source and drain pads at the device's origin, taken as the middle
  of its diffusion. For narrow devices the generator's origin is not there (a 0.42 um pfet's
  diffusion sat 0.18 um above it), so a pad came 0.1 um from the gate contact's metal.
- Fix: the script reads each generated cell's diffusion and gate contact boxes and places the
  devices by their diffusion edge. A second pass, with pads at the rows' inner edges, left a 5 nm
  metal2 notch where a pad and a track's landing almost met (50 KLayout m2.2, 300 Magic met2.2);
  a drop shorter than 0.7 um is now drawn at full pad width.
- Run that showed the fix: the same command: DRC and LVS clean (commits ebcd557 and 292b51f).
