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

## Two commands

The main job, the whole transistor loop locking at 800 MHz at the typical corner, with its plot
(`build/signoff/sielto.sim.loop/spec/loop/tt/lock_tt.png`, copied to `docs/img/lock_tt.png`):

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
