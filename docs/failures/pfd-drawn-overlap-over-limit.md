# PFD drawn: reset overlap over 200 ps on the extracted netlist

- Symptom: `pfd.overlap_ps` on the extracted PFD (pump and refcur from their schematics) is 207 to
  226 ps at tt and 257 to 285 ps at ss_hot, over the 200 ps limit; 145 to 166 ps at ff_cold
  (`signoff run signoff/pfd.toml`, commit caf2787). The same sizes without wires give 131 to 139,
  170 to 178 and 93 to 101 ps (`signoff sim signoff/pfd.toml pfd --corner C --schematic`).
- Cause: the one-row floorplan (one device a column, 200 um long) puts 30 fF of wire on RSTB and
  13 fF each on QU and QD. The reset loop (QU up, RSTB down, SQU up, QU down) is 162 ps at ff_cold
  and 265 ps at ss_hot on it. Sizes that shorten the loop enough for ss_hot (AOI 5 um, Q pull-ups
  1.2 to 3 um) reset the flops before QU reaches its rail, and the pulses turn to runts or vanish
  at ff_cold (the note on swallowed pulses).
- Attempts, each on the extracted netlist of the layout named:

| Layout (commit) | Sizes | tt (ps) | ss_hot (ps) | ff_cold (ps) |
|---|---|---|---|---|
| 028bdeb | OAI n 2, Q pull-up 2, AOI 3, reset pull-ups 3 | 380 to 391 | 491 to 508 | 295 to 300 |
| 028bdeb | as above, OAI p 4, Q pull-up 1.2 | 293 to 294 | | |
| 028bdeb | and AOI 5, reset pull-ups 4.5, Q pull-downs 2.5 | 178 to 181 | 223 to 224 | 114 to 126 |
| 028bdeb | as above, AOI 7 | no pulse | | |
| 6139e77 | AOI 5 (rows reshaped for 5 um) | 184 to 196 | 226 to 247 | 125 to 132 |
| 6139e77 | tracks at 1.2 um pitch | 169 to 199 | 213 to 244 | 91 to 144 (runt) |
| 5b74d30 | Q pull-up 1.2 or 2, AOI 5 | | no pulse | no pulse |
| 5b74d30 | Q pull-up 3, AOI 5 | | 180 to 245 (runt) | 53 to 142 (runt) |
| 5b74d30 | Q pull-up 3, AOI 3 | | 280 to 301 | 165 to 181 |
| 5b74d30 | Q pull-up 4, AOI 4 | | 247 to 277 | 141 to 163 |
| 5b74d30 | and UP/DN drivers skewed (rise slow, fall fast) | | no pulse | no pulse |
| caf2787 | Q pull-up 4, AOI 4 (rows 1 um lower) | 207 to 226 | 257 to 285 | 145 to 166 |

- Fix: not found yet. The row stands pending with these figures. What should close it: a denser
  floorplan (n and p of a gate in one column, shared diffusion), which about halves the wire on
  RSTB, QU and QD; then the sizes of the schematic (170 to 178 ps at ss_hot) come within reach.
