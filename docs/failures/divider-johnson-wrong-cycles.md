# Divider: a plain Johnson counter of TSPC flops does not start from every state

- Symptom: an exhaustive walk of the divider's 16 states at each of the five ratios found that a
  plain programmable Johnson counter can stay in a wrong cycle: at N = 6 the 2-state cycle
  010/101, at N = 8 a wrong 8-state cycle. The divider has no reset, so the loop could start on a
  wrong ratio. Found by the state walk (a script in the divider's development folder), before any
  transistor simulation.
- Cause: a Johnson counter's unused states form cycles of their own; nothing leads them back.
- Fix: flop 2 takes D2 = Q1·(Q0 + Q2) (one kit o21a) in place of Q1. It equals Q1 on every state of
  the right sequence and breaks every wrong cycle.
- Run that showed the fix: the state walk puts every start on the right sequence within 5 CLK
  cycles; in transistors, the divider bench (`meas_div.py`, decks div_zero, div_s1010, div_s0101,
  div_rand) divides right at every ratio from all-zero, 1010, 0101 and a seeded random start at
  tt, ss_hot and ff_cold (start-up within 3 cycles).
