# PFD: output buffers shared net names with the flops' inner nodes

- Symptom: UPB came 250 ps after UP at tt (PFD transient deck of the pump's development runs).
- Cause: the output buffers' nets reused the names of two inner nodes of the flops, so the
  netlist joined them.
- Fix: the buffers' nets got names of their own.
- Run that showed the fix: the same PFD transient at tt: UP/UPB skew 12 ps (21 ps at ss_hot).
