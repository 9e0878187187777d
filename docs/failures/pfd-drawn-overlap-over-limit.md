# PFD drawn: reset overlap over 200 ps on the extracted netlist

- Symptom: `pfd.overlap_ps` on the extracted PFD (pump and refcur from their schematics) was 207
  to 226 ps at tt and 257 to 285 ps at ss_hot, over the 200 ps limit; 145 to 166 ps at ff_cold
  (`signoff run signoff/pfd.toml`, commit caf2787). The same sizes without wires give 131 to 139,
  170 to 178 and 93 to 101 ps (`signoff sim signoff/pfd.toml pfd --corner C --schematic`).
- Cause: the one-row floorplan (one device a column, 200 um long) puts 30 fF of wire on RSTB and
  13 fF each on QU and QD. The reset loop (QU up, RSTB down, SQU up, QU down) was 162 ps at
  ff_cold and 265 ps at ss_hot on it. Sizes that shorten the loop enough for ss_hot (AOI 5 um, Q pull-ups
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
| 7fa40aa | reset pull-ups 6, Q pull-downs 3.5, Q pull-ups 5 | 184 to 200 | 220 to 245 | 129 to 147 |
| ceaf0af | reset pull-ups 8, Q pull-downs 4.5, Q pull-ups 6, REF and FB tracks mirrored | 162 to 183 | 186 to 220 | 87 to 125 |
| ceaf0af | and REF dummy 1 / 1.5 | 169 to 177 | 200 to 209 | 105 to 114 |
| ceaf0af | and AOI 4.5 | | 168 to 179 | no UP pulse |
| ceaf0af | OAI n 4 (UPI, DNI swing to the rail), REF dummy 1 / 1.5 | | 300 to 311 | 169 to 175 |
| ceaf0af | OAI n 3, AOI 6, REF dummy 1 / 1.5 | | 230 to 241 | 119 to 128 |
| ceaf0af | and OAI p 6 | | 180 to 191 | 74 to 87 |
| ceaf0af | and OAI p 5.5 | | 190 to 201 | 85 to 96 |
| 4908fd8 | OAI n 3, AOI 6, OAI p 5.5, REF dummy 0.8 / 1.2 (drawn) | 158 to 158 | 194 to 195 | 81 to 90 |
| b2e090b | and the slip path widened (XMG12, XMG18 2) | 157 to 158 | 192 to 193 | 79 to 87 |
| 8183e97 | and OAI p 5.4 | 159.5 to 159.7 | 195.0 to 196.2 | 82.8 to 89.4 |
| 941ba82 | and the UPB, DNB paths' fall stronger (their low pulse vanished at ff_cold) | 159.1 to 159.4 | 193.5 to 193.8 | 80.0 to 87.7 |
| 1fcf6e4 | and OAI p 5.35, REF dummy 0.85 / 1.3 | 158.9 to 162.0 | 193.3 to 197.1 | 86.1 to 86.4 |

- Fix: the loop made fast by wide devices rather than short wires (reset pull-ups 8 um, Q
  pull-downs 4.5 um, Q pull-ups 6 um, AOI stacks 6 um), the OAI's pull-downs 3 um so that UPI and
  DNI reach their rails, and its series pull-ups 5.35 um, which set the pulse's end. REF and FB got
  mirrored tracks and REF's dummy load was raised to FB's, which had kept DN up to 38 ps narrower.
- Run that showed the fix: `signoff run signoff/pfd.toml` on 1fcf6e4: 158.9 to 162.0 ps at tt,
  193.3 to 197.1 ps at ss_hot, 86.1 to 86.4 ps at ff_cold. The margins are 2.9 ps at ss_hot and
  6.1 ps at ff_cold: the loop's
  spread between the corners (2.1 times) and the output path's leave the window's ratio (2.5) all
  but used. A denser floorplan (n and p of a gate in one column, shared diffusion) would shorten
  RSTB's, QU's and QD's wires and give room; it is not drawn.
