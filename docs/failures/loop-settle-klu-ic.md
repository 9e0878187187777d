# Loop: the settling run's transient stops with "out of memory"

- Symptom: the first settling-run deck (`signoff sim signoff/sielto.toml loop --corner tt`, working
  tree on top of commit 6e86116) solved its operating point, then its transient printed "KLU mode
  cannot create a new element. Please specify an existing element for .ic" and "doAnalyses: out of
  memory", and wrote no data.
- Cause: the settling deck replaces the ring and the divider, so BAND0, BAND1 and RATIO0 to RATIO2
  touch only their voltage sources. The bench sets every node of the operating point by `.ic`,
  and under KLU an `.ic` on a node with no diagonal entry in the matrix aborts the analysis. A
  bisection of the `.ic` list found BAND0 alone enough to stop it. The fitted oscillator's
  behavioural nodes POS and F had the same fault.
- Fix: `sielto_settle` loads the range-code and ratio pins with 1 GΩ, and `osc_fit` loads POS and F
  the same way. The next settling deck ran.
- Run that showed it: the deck `settle_preset` of that run, and the bisection of its `.ic` list.
