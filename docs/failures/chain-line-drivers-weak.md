# Chain: the steering line drivers were too weak

- Symptom: UPX was still at 0.25 V 400 ps after its edge, and the cells' steering node collapsed on
  each pulse (chain development runs, tt).
- Cause: a short-channel PMOS driving from the 1 V steering rail had almost no overdrive.
- Fix: a low-threshold PMOS, W = 10 um.
- Run that showed the fix: the chain bench's train decks at tt.
