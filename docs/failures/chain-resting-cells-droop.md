# Chain: resting cells drooped under a held UP

- Symptom: under a held UP the resting cells' B sagged by 0.17 V, held dt ran 20 % short and the
  resting cells drew about 210 uA (chain development runs, tt).
- Cause: the sinks of resting cells drew through the hold device.
- Fix: enables reworked so a resting cell's path is cut, and a stronger hold: the droop is now
  about 40 to 60 mV.
- Run that showed the fix: the chain bench's held decks at tt.
