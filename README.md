# Sielto

Sielto is a clock-multiplier IP for SKY130 at 1.8 V (±5 %, −40 to 125 °C): a semi-digital PLL that
multiplies a 100 MHz reference by 4 to 8 into a 400 to 800 MHz on-chip clock. Its integral path is a
chain of 24 analog storage cells that holds a thermometer code without leakage, so the loop stays
locked while the die drifts across the whole temperature range; its proportional path is an
actively damped charge pump whose node returns to VDD/2 whenever reference and feedback are both
low. It follows *Low Power and Area Efficient Semi-Digital PLL Architecture for High Bandwidth
Applications* (Linköping University master's thesis, 2011), with a /4-to-/8 TSPC divider, a
bandwidth of at most a tenth of the reference, and one shared thermometer current DAC.

```
  REF 100 MHz ──┬───────────────┐                          ┌──► outbuf_o ──► CLK_OUT 400-800 MHz
                │          ┌────▼───┐ UP,DN  ┌──────┐ PROP ┌┴──────────────────────┐
                │   FB ───►│  pfd   ├──┬────►│  cp  ├─────►│ vco: vco_bias, 24     │
                │          │ HOLD   │  │     └──────┘      │ dac_unit, 5 vco_cell  │
                │          │ FUP    │  │     ┌──────┐ bias ├───────────────────────┤
                │          └────────┘  └────►│refcur├─────►│ chain: 24 stcell      │◄─ UPX,DNX
                │     ┌──────────┐ FB  ┌───────────┐       │ B<23:0> → DAC         │
                │     │ divider  │◄────┤ outbuf_f  │◄──────┴───────────────────────┘
                │     │ /4 .. /8 │     └───────────┘   A<23:0> thermometer
                │     └──────────┘                          │
                └─► refdiv4 ─► CLK_CTRL 25 MHz ─► logic ◄───┘   (FB/4 clocks its reference watchdog)
```

## Results

RESULTS_TABLE

**The first milestone is not reached yet: the transistor loop has no figure at tt.** There, the
whole loop's operating point does not converge in ngspice with any aid tried, so the loop bench
stops at its bound and prints nothing (`docs/failures/loop-operating-point.md`; the rows stand in
`signoff/pending`). At ss_hot the same transistor loop acquires 800 MHz from the preset one cell
off with 2 ns of error, but settles with about −130 to −450 ps of phase error, inside the chain's
dead zone (R1), so it does not count as locked.

The plots come from the same run and are copied from its folders, never drawn by hand: the
transistor loop's transient at ss_hot (`docs/img/lock_ss_hot.png`, written by `benches/loop.py`),
the tuning curves at tt (`docs/img/tuning_tt.png`, written by `benches/blocks.py`), and the lock
of the behavioural stand-ins at tt (`docs/img/lock_standin_tt.png`, `benches/loop.py --standin`).

![transistor loop at ss_hot](docs/img/lock_ss_hot.png)
![tuning curves at tt](docs/img/tuning_tt.png)
![stand-in loop at tt](docs/img/lock_standin_tt.png)

What stands where today: the whole loop is first-cut transistors (every analog block of the
architecture, ports in `docs/blocks.md`); the logic, the model's bandwidth, ramp and noise rows,
the pump-mismatch and jitter benches, the layouts, the flow and the frequency-modulation target are
later issues, each listed in `signoff/pending` with every unmet figure and its reason. The design
review's findings and their state are in `docs/review.md`; design failures met on the way are in
`docs/failures/`.

## Two commands

The main job, the whole transistor loop at 800 MHz at the typical corner, with its plot
(`build/signoff/sielto.sim.loop/spec/loop/tt/lock_tt.png`, copied to `docs/img/lock_tt.png`). Today
it fails at its preset pass (no operating point at tt, see above); the same bench runs at another
corner with `signoff sim signoff/sielto.toml loop --corner ss_hot`:

    make loop

The tests, as CI runs them (`.ci/run` installs the packages first): the model's tests, then the
sign-off of every row at every corner, then the list of what is still open:

    make test

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`). It judges the rows of
the specification (`signoff/sielto.limits.toml`, an equal copy of the locked file) through the
configuration `signoff/sielto.toml`. Its last line is the verdict, and only **SIGNOFF PASS** is
signed off; SIGNOFF OPEN means that everything that failed is on the list `signoff/pending`, each
row with its reason, which CI prints.

## Layout of the repository

| folder | what |
|---|---|
| `xschem/` | leaf cells: `src/NAME.spice` is the hand-written source with the reason for each size; `NAME.sch` and `NAME.sym` are generated from it by `tools/spice2sch.py` (`make schematics`), and xschem netlists them (`make netlists`) into what signoff simulates |
| `spice/` | hand-written levels above the leaves: chain, vco, divider, refdiv4, sielto |
| `benches/` | the command benches that signoff runs (`blocks.py`, `loop.py`), their measurement modules, and the behavioural stand-ins of the loop (`standins.spice`, a bench aid) |
| `model/` | the phase-domain model and its tests |
| `signoff/` | the configuration, the locked limits copy, the list of open items |
| `docs/` | ports and conventions (`blocks.md`), the review table (`review.md`), design failures, plots |

## Bench times

BENCH_TIMES
