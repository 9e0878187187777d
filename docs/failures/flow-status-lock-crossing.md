# Flow: STATUS.LOCK carries an unsynchronised CLK_WD term onto the bus

- Symptom: the flow's worst setup slack stayed at −7.1 ns at the slow corner, on the path from
  the watchdog's `reflost` register (CLK_WD) to BUS_RDATA[0]; repair could not move it
  (`make -C flow all` on the working tree over commit 532287b, report `6_finish.rpt`).
- Cause: `sielto_regs` reads STATUS[0] from the LOCK port, and LOCK is `lock & ~reflost_wd`, so
  the read data holds a CLK_WD signal without a synchroniser. The first SDC bounded every
  CLK_WD to CLK_CTRL path to 5 ns, and a path to BUS_RDATA also pays the bus's 10 ns output
  delay: its budget was −5 ns.
- Fix: the SDC bounds CLK_WD to BUS_RDATA on its own, 15 ns, which leaves the same 5 ns
  after the output delay. The crossing itself stays: the host samples STATUS.LOCK asynchronously
  while REFLOST changes. The RTL should read the synchronised flag there (`lock & ~reflost_s`)
  or the host must treat the bit as asynchronous; the logic's owner decides (not changed here).
- Run that showed the fix: bench `flow` on commit 3fe733d (`signoff sim signoff/sielto.toml
  flow --out build/flowsim`): `reflost` to BUS_RDATA[0] has 2.55 ns of slack at the slow corner
  (2.45 ns of its 5 ns), and the bus's own worst path, BUS_ADDR to BUS_RDATA, 6.92 ns.
- Since commit 805a91d (the logic's final RTL) STATUS.LOCK reads synchronised terms only, and
  OpenSTA finds no path from CLK_WD to BUS_RDATA on that run's layout.
