"""Measurements of the PFD, the proportional pump and the bias (leaves pfd, cp, bias).

measure(c) runs pump_dc, pump_tran and bias_dc at the corner c (dict name, process, vdd, temp)
through benches/ngs.py and returns {name: number}; review(c) runs pfd_refstop and bias_tran, the
design review's decks (`make review`):
  pump_dc     operating points: Icp of UP into PROP held at VDD/2 for every tap CPT = 0..15, Icp of
              DN at the middle tap (CPT = 8), the pump's quiescent supply current.
  pump_tran   PFD in front of the pump, REF at 100 MHz: the reset overlap (REF and FB rising
              together), then one cycle for each input phase dT from -1 to +1 ns. PROP is read before
              the edges and 4.5 ns after REF rises (both still high, reset off), so its step is the
              charge of one cycle over Cp. Gain, linearity and offset come from those steps (the
              systematic offset pump_offset_sys_ps: the step at dT = 0 over the gain near 0); power
              from the supply currents over the dT = 0 cycles. Then the reset: a +1 ns and a -1 ns cycle
              each followed by 5 ns with REF and FB low; PROP's error against its rest 1 ns, 1.5 ns and
              5 ns into that window. A second pump with UP and DN off gives the reset switches' injection.
  pfd_refstop two PFDs on the same REF and FB, LOCK high in one and low in the other: four cycles
              with REF and FB together and 0.5 ns apart, then REF held low for four cycles while FB
              runs at 100 MHz, then REF back with FB 0.5 ns ahead. DN's high time from the first FB
              edge with no REF (the slip flop stops it at the next FB edge with LOCK high; with LOCK
              low it stays until REF returns), DN's largest level after the stop, and DN's width in
              the last cycle (the slip flop cleared by REF's return).
  bias_dc     unit currents of VBN, VRN (nfet W=2 L=2, drain at VDD/2) and VBP, VRP (pfet W=4 L=2)
              at -40, 27 and 125 C at the corner's process and supply; the supply current at the
              corner's temperature; outputs with EN low; the output resistance of VBN.
  bias_tran   start-up from a supply ramp (0 to vdd in 2 us, EN tied to the supply) at the corner's
              temperature, and the corner of the ring lines' RC filter (AC).
"""
import numpy as np

try:
    from benches import ngs
except ImportError:  # run from benches/
    import ngs

TAPS = range(16)
DTS_NS = [0.0, 0.02, -0.02, 0.05, -0.05, 0.1, -0.1, 0.2, -0.2, 0.4, -0.4, 0.6, -0.6, 0.8, -0.8, 1.0, -1.0]
T_REF = 10e-9          # 100 MHz reference
T0 = 2e-9              # REF edge within each cycle
EDGE = 30e-12          # input edge time


def _vbn_fixture():
    # an ideal 10 uA into a unit nfet stands in for the bias block's VBN
    return "IBN vdda vbn 10u\nXNB vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2"


def _deck_pump_dc(vdd):
    lines = [
        "* pump_dc: Icp per tap, DN current, quiescent current",
        ngs.preamble(),
        "VDD vdda 0 {vdd}",
        _vbn_fixture(),
        "VUP up 0 {vdd}", "VUPB upb 0 0", "VDN dn 0 0", "VDNB dnb 0 {vdd}",
        "VREF ref 0 {vdd}", "VFB fb 0 {vdd}",
        "V0 c0 0 0", "V1 c1 0 0", "V2 c2 0 0", "V3 c3 0 0",
        "VP prop 0 {vdd/2}",
        "X1 up upb dn dnb ref fb vbn c0 c1 c2 c3 prop vdda 0 cp",
        ".control",
    ]
    for k in TAPS:
        for b in range(4):
            lines.append(f"alter v{b} = {vdd if (k >> b) & 1 else 0}")
        lines += ["op", f"let icp_k{k} = i(vp)*1e6", f"print icp_k{k}"]
    # DN at the middle tap
    lines += [f"alter v0 = 0", "alter v1 = 0", "alter v2 = 0", f"alter v3 = {vdd}",
              "alter vup = 0", f"alter vupb = {vdd}", f"alter vdn = {vdd}", "alter vdnb = 0",
              "op", "let icp_dn = -i(vp)*1e6", "print icp_dn",
              # both off: quiescent current of the pump (sources steered to the dummy)
              "alter vdn = 0", f"alter vdnb = {vdd}",
              "op", "let iq_cp = -i(vdd)*1e6", "print iq_cp", "let vmid = v(x1.vm)", "print vmid",
              ".endc", ".end"]
    return "\n".join(lines)


def _pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def _deck_pump_tran(vdd):
    # cycles 0 and 1: REF and FB together (reset width, settling); then one cycle per dT; then the
    # reset cycles: +1 ns with FB falling with REF (both low for 5 ns after a +0.4 V step), 0, -1 ns
    # (FB first, REF falls last: 5 ns of reset after a -0.4 V step), 0.
    dts = [0.0, 0.0] + DTS_NS + [0.0, 0.0]
    rst = [(1.0, 4.0), (0.0, 5.0), (-1.0, 5.0), (0.0, 5.0)]       # (dT, FB high time) in ns
    cyc = [(dt, 5.0) for dt in dts] + rst
    ref, fb = [(0, 0)], [(0, 0)]
    for n, (dt, hf) in enumerate(cyc):
        tr = n * T_REF + T0
        tf = tr + dt * 1e-9
        ref += [(tr, 0), (tr + EDGE, vdd), (tr + 5e-9, vdd), (tr + 5e-9 + EDGE, 0)]
        fb += [(tf, 0), (tf + EDGE, vdd), (tf + hf * 1e-9, vdd), (tf + hf * 1e-9 + EDGE, 0)]
    tstop = len(cyc) * T_REF
    r0 = len(dts) * T_REF + T0                  # REF edge of the first reset cycle
    z0 = (len(dts) - 1) * T_REF + T0           # a dT = 0 cycle: injection of the reset release
    deck = "\n".join([
        "* pump_tran: PFD and pump, reset width, PROP step per cycle against dT, PROP reset",
        ngs.preamble(),
        "VDDA vdda 0 {vdd}", "VDDD vddd 0 {vdd}",
        _vbn_fixture(),
        "VREF ref 0 " + _pwl(ref),
        "VFB fb 0 " + _pwl(fb),
        "VINIT init 0 PWL(0 {vdd} 1n {vdd} 1.03n 0)", "VHOLD hold 0 0", "VFUP fup 0 0",
        "VLOCK lock 0 0",   # the logic's LOCK not simulated: slip flop held clear
        "V0 c0 0 0", "V1 c1 0 0", "V2 c2 0 0", "V3 c3 0 {vdd}",
        "XP ref fb init hold fup lock up upb dn dnb vddd 0 pfd",
        "XC up upb dn dnb ref fb vbn c0 c1 c2 c3 prop vdda 0 cp",
        # a second pump with UP and DN off: PROP2 moves only by the reset switches' injection
        "VZH zh 0 {vdd}", "VDDZ vddz 0 {vdd}",      # its own supply: the power figure is the first pump's
        "XZ 0 zh 0 zh ref fb vbn c0 c1 c2 c3 prop2 vddz 0 cp",
        "CWU up 0 15f", "CWUB upb 0 15f", "CWD dn 0 15f", "CWDB dnb 0 15f",   # refcur's gates and wire
        f".tran 2p {tstop:.4e} 0 10p",
        ".control", "run",
        f"meas tran w_up TRIG v(up) VAL={vdd / 2:.4f} RISE=1 TARG v(up) VAL={vdd / 2:.4f} FALL=1",
        f"meas tran w_dn TRIG v(dn) VAL={vdd / 2:.4f} RISE=1 TARG v(dn) VAL={vdd / 2:.4f} FALL=1",
        f"meas tran i_pfd_z AVG i(vddd) from={(len(dts) - 2) * T_REF:.4e} to={len(dts) * T_REF:.4e}",
        f"meas tran i_cp_z AVG i(vdda) from={(len(dts) - 2) * T_REF:.4e} to={len(dts) * T_REF:.4e}",
        f"meas tran vm_settle FIND v(prop) AT={T_REF + T0 - 0.1e-9:.4e}",
        f"meas tran p_rest FIND v(prop) AT={r0 - 0.1e-9:.4e}",
        f"meas tran p_peak FIND v(prop) AT={r0 + 4.9e-9:.4e}",
        f"meas tran p_1ns FIND v(prop) AT={r0 + 5e-9 + EDGE + 1e-9:.4e}",
        f"meas tran p_15ns FIND v(prop) AT={r0 + 5e-9 + EDGE + 1.5e-9:.4e}",
        f"meas tran p_end FIND v(prop) AT={r0 + T_REF - 0.05e-9:.4e}",
        f"meas tran n_peak FIND v(prop) AT={r0 + 2 * T_REF + 4.9e-9:.4e}",
        f"meas tran n_1ns FIND v(prop) AT={r0 + 2 * T_REF + 5e-9 + EDGE + 1e-9:.4e}",
        f"meas tran n_15ns FIND v(prop) AT={r0 + 2 * T_REF + 5e-9 + EDGE + 1.5e-9:.4e}",
        f"meas tran n_end FIND v(prop) AT={r0 + 3 * T_REF - 0.05e-9:.4e}",
        f"meas tran z_before FIND v(prop2) AT={z0 - 0.1e-9:.4e}",
        f"meas tran z_after FIND v(prop2) AT={z0 + 4.5e-9:.4e}",
        f"meas tran z_max MAX v(prop2) from={z0 - 0.1e-9:.4e} to={z0 + 4.5e-9:.4e}",
        f"meas tran z_min MIN v(prop2) from={z0 - 0.1e-9:.4e} to={z0 + 4.5e-9:.4e}",
        "wrdata pump_tran_prop.txt v(prop)",
        ".endc", ".end"])
    return deck, dts


def _deck_pfd_refstop(vdd):
    # (REF present, FB's offset from REF's edge in ns) per cycle; REF falls 5 ns after its edge
    cyc = [(True, 0.0), (True, 0.0), (True, -0.5), (True, 0.5)] + [(False, 0.0)] * 4 + [(True, -0.5)] * 3
    ref, fb = [(0, 0)], [(0, 0)]
    for n, (on, dt) in enumerate(cyc):
        tr = n * T_REF + T0
        tf = tr + dt * 1e-9
        if on:
            ref += [(tr, 0), (tr + EDGE, vdd), (tr + 5e-9, vdd), (tr + 5e-9 + EDGE, 0)]
        fb += [(tf, 0), (tf + EDGE, vdd), (tf + 5e-9, vdd), (tf + 5e-9 + EDGE, 0)]
    tstop = len(cyc) * T_REF
    t_stop = 4 * T_REF + T0                     # the first FB edge with no REF
    t_back = 8 * T_REF + T0 - 0.5e-9            # FB's edge just before REF's return
    t_last = 10 * T_REF + T0 - 0.5e-9           # the last cycle's FB edge
    half = vdd / 2
    deck = "\n".join([
        "* pfd_refstop: REF stops while FB runs, LOCK high (XP) and low (XQ)",
        ngs.preamble(),
        "VDDD vddd 0 {vdd}",
        "VREF ref 0 " + _pwl(ref),
        "VFB fb 0 " + _pwl(fb),
        "VINIT init 0 PWL(0 {vdd} 1n {vdd} 1.03n 0)", "VHOLD hold 0 0", "VFUP fup 0 0",
        "VLOCK lock 0 {vdd}", "VUNL unl 0 0",
        "XP ref fb init hold fup lock up upb dn dnb vddd 0 pfd",
        "XQ ref fb init hold fup unl up2 upb2 dn2 dnb2 vddd 0 pfd",
        "CWU up 0 15f", "CWUB upb 0 15f", "CWD dn 0 15f", "CWDB dnb 0 15f",       # as pump_tran
        "CWU2 up2 0 15f", "CWUB2 upb2 0 15f", "CWD2 dn2 0 15f", "CWDB2 dnb2 0 15f",
        f".tran 2p {tstop:.4e} 0 10p",
        ".control", "run",
        f"meas tran w_stop TRIG v(dn) VAL={half:.4f} RISE=1 TD={t_stop - 0.1e-9:.4e} "
        f"TARG v(dn) VAL={half:.4f} FALL=1 TD={t_stop - 0.1e-9:.4e}",
        f"meas tran dn_off MAX v(dn) from={t_stop + T_REF + 1.5e-9:.4e} to={t_back + 0.4e-9:.4e}",
        f"meas tran w_unl TRIG v(dn2) VAL={half:.4f} RISE=1 TD={t_stop - 0.1e-9:.4e} "
        f"TARG v(dn2) VAL={half:.4f} FALL=1 TD={t_stop - 0.1e-9:.4e}",
        f"meas tran dn2_min MIN v(dn2) from={t_stop + 1e-9:.4e} to={t_back:.4e}",
        f"meas tran w_ret TRIG v(dn) VAL={half:.4f} RISE=1 TD={t_last - 0.1e-9:.4e} "
        f"TARG v(dn) VAL={half:.4f} FALL=1 TD={t_last - 0.1e-9:.4e}",
        f"meas tran w_ret2 TRIG v(dn2) VAL={half:.4f} RISE=1 TD={t_last - 0.1e-9:.4e} "
        f"TARG v(dn2) VAL={half:.4f} FALL=1 TD={t_last - 0.1e-9:.4e}",
        ".endc", ".end"])
    return deck


def _deck_bias_dc(vdd, temp):
    lines = [
        "* bias_dc: unit currents against temperature, supply current, EN low",
        ngs.preamble(),
        "VDD vdda 0 {vdd}", "VEN en 0 {vdd}",
        "X1 en vbn vbp vrn vrp vdda 0 bias",
        "VMN dn 0 {vdd/2}", "XLN dn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2",
        "VMR dr 0 {vdd/2}", "XLR dr vrn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2",
        "VMP dp 0 {vdd/2}", "XLP dp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2",
        "VMQ dq 0 {vdd/2}", "XLQ dq vrp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2",
        "IX 0 vbn 0",
        ".control",
    ]
    for name, t in (("m40", -40), ("p27", 27), ("p125", 125), ("c", temp)):
        lines += [f"option temp={t}", "op",
                  f"let ibn_{name} = i(vmn)*-1e6", f"let irn_{name} = i(vmr)*-1e6",
                  f"let ibp_{name} = i(vmp)*1e6", f"let irp_{name} = i(vmq)*1e6",
                  f"let idd_{name} = -i(vdd)*1e6 - ibn_{name} - irn_{name}",
                  f"print ibn_{name} irn_{name} ibp_{name} irp_{name} idd_{name}"]
    lines += ["let vbn_a = v(vbn)", "print vbn_a", "alter ix = 1u", "op", "let vbn_b = v(vbn)",
              "print vbn_b", "alter ix = 0",
              "alter ven = 0", "op",
              "let off_vbn = v(vbn)", "let off_vrn = v(vrn)", "let off_vbp = v(vbp)", "let off_vrp = v(vrp)",
              "let off_idd = -i(vdd)*1e6",
              "print off_vbn off_vrn off_vbp off_vrp off_idd", ".endc", ".end"]
    return "\n".join(lines)


def _deck_bias_tran(vdd, temp):
    return "\n".join([
        "* bias_tran: start-up from a supply ramp, then the ring filter's corner",
        ngs.preamble(temp=temp),
        "VDD vdda 0 DC {vdd} PWL(0 0 2u {vdd}) AC 1",
        "X1 vdda vbn vbp vrn vrp vdda 0 bias",
        "VMN dn 0 {vdd/2}", "XLN dn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2",
        "VMR dr 0 {vdd/2}", "XLR dr vrn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2",
        ".control",
        "tran 20n 30u 0 20n",
        "meas tran su_ibn FIND i(vmn) AT=30u",
        "meas tran su_irn FIND i(vmr) AT=30u",
        "let su_ibn_ua = -su_ibn*1e6", "let su_irn_ua = -su_irn*1e6",
        "print su_ibn_ua su_irn_ua",
        "ac dec 40 1k 100meg",
        "let hdb = db(v(vrn)/v(x1.rn))",
        "meas ac f3db_rn WHEN hdb=-3 FALL=1",
        ".endc", ".end"])


def measure(c):
    vdd, temp = c["vdd"], c["temp"]
    tran_deck, dts = _deck_pump_tran(vdd)
    jobs = [
        ("pump_dc", _deck_pump_dc(vdd), [f"icp_k{k}" for k in TAPS] + ["icp_dn", "iq_cp", "vmid"]),
        ("pump_tran", tran_deck, ["w_up", "w_dn", "i_pfd_z", "i_cp_z", "vm_settle", "p_rest", "p_peak", "p_1ns",
                                  "p_15ns", "p_end", "n_peak", "n_1ns", "n_15ns", "n_end", "z_before", "z_after",
                                  "z_max", "z_min"]),
        ("bias_dc", _deck_bias_dc(vdd, temp), ["ibn_m40", "ibn_p27", "ibn_p125", "irn_m40", "irn_p27",
                                              "irn_p125", "idd_c", "off_vbn", "vbn_a", "vbn_b"]),
    ]
    dc, tr, bd = ngs.run_many(jobs)
    out = {}
    # --- pump currents
    out["icp_ua"] = dc["icp_k8"]
    out["icp_dn_ua"] = dc["icp_dn"]
    out["icp_tap_min_ua"] = dc["icp_k0"]
    out["icp_tap_max_ua"] = dc["icp_k15"]
    steps = [dc[f"icp_k{k + 1}"] / dc[f"icp_k{k}"] - 1 for k in range(15)]
    out["icp_step_min_pct"] = 100 * min(steps)
    out["icp_step_max_pct"] = 100 * max(steps)
    out["icp_range"] = dc["icp_k15"] / dc["icp_k0"]
    out["icp_updn_mismatch_pct"] = 100 * (dc["icp_k8"] / dc["icp_dn"] - 1)
    out["vmid_v"] = dc["vmid"]
    # --- PFD reset overlap
    out["t_reset_ps"] = 1e12 * (tr["w_up"] + tr["w_dn"]) / 2
    # --- PROP steps per cycle
    t, (prop,) = ngs.read_wrdata(ngs.workdir() / "pump_tran_prop.txt", 1)
    dv, dtv = [], []
    for n, dt in enumerate(dts):
        if n < 2 or n >= len(dts) - 2:   # settling cycles
            continue
        tr0 = n * T_REF + T0
        v0 = np.interp(tr0 + min(dt, 0) * 1e-9 - 0.1e-9, t, prop)   # before the earlier edge
        v1 = np.interp(tr0 + 4.5e-9, t, prop)
        dv.append(v1 - v0)
        dtv.append(dt)
    dv, dtv = np.array(dv), np.array(dtv)
    # the pulse and its step: the steps' sign follows the pump (UP raises PROP)
    lin = np.abs(dtv) <= 0.8 + 1e-9
    g, b = np.polyfit(dtv[lin], dv[lin], 1)
    out["prop_gain_v_per_ns"] = g
    out["prop_gain_ideal_v_per_ns"] = dc["icp_k8"] * 1e-6 * 1e-9 / 0.5e-12
    resid = dv[lin] - (g * dtv[lin] + b)
    out["prop_lin_err_pct"] = 100 * np.max(np.abs(resid)) / (g * 0.8)
    # systematic offset: PROP's step at coincident edges over the local gain (|dT| <= 0.1 ns), as input phase
    small = np.abs(dtv) <= 0.1 + 1e-9
    gs, _ = np.polyfit(dtv[small], dv[small], 1)
    out["pump_offset_sys_ps"] = -1e3 * dv[list(dtv).index(0.0)] / gs
    out["prop_step_p20ps_mv"] = 1e3 * dv[list(dtv).index(0.02)]
    out["prop_step_m20ps_mv"] = 1e3 * dv[list(dtv).index(-0.02)]
    out["prop_step_p1ns_v"] = dv[list(dtv).index(1.0)]
    out["prop_step_m1ns_v"] = dv[list(dtv).index(-1.0)]
    out["prop_reset_err_mv"] = 1e3 * (tr["vm_settle"] - dc["vmid"])
    # the reset cycles: PROP's error against its rest before them, 1 and 1.5 ns into the window and at its end (5 ns)
    rest = tr["p_rest"]
    out["prop_rest_offset_mv"] = 1e3 * (rest - vdd / 2)
    out["prop_reset_exc_v"] = min(tr["p_peak"] - rest, rest - tr["n_peak"])
    out["prop_reset_1ns_mv"] = 1e3 * max(abs(tr["p_1ns"] - rest), abs(tr["n_1ns"] - rest))
    out["prop_reset_1p5ns_mv"] = 1e3 * max(abs(tr["p_15ns"] - rest), abs(tr["n_15ns"] - rest))
    out["prop_reset_mv"] = 1e3 * max(abs(tr["p_end"] - rest), abs(tr["n_end"] - rest))
    # reset switches alone (UP and DN off): PROP's step over a dT = 0 cycle and its largest swing
    out["prop_inject_mv"] = 1e3 * (tr["z_after"] - tr["z_before"])
    out["prop_inject_pk_mv"] = 1e3 * max(tr["z_max"] - tr["z_before"], tr["z_before"] - tr["z_min"])
    out["prop_step_0_mv"] = 1e3 * dv[list(dtv).index(0.0)]
    out["power_pfd_cp_uw"] = -1e6 * vdd * (tr["i_pfd_z"] + tr["i_cp_z"])
    out["power_pfd_uw"] = -1e6 * vdd * tr["i_pfd_z"]
    return _bias_figures(out, bd, vdd)


def review(c):
    """The design review's decks of this group: REF stopped (R13) and the bias's start-up and
    ring filter (R18, R14)."""
    vdd, temp = c["vdd"], c["temp"]
    rs, bt = ngs.run_many([
        ("pfd_refstop", _deck_pfd_refstop(vdd), ["w_stop", "dn_off", "w_unl", "dn2_min", "w_ret", "w_ret2"]),
        ("bias_tran", _deck_bias_tran(vdd, temp), ["su_ibn_ua", "su_irn_ua", "f3db_rn"])])
    out = {}
    # --- REF stopped while locked: the slip flop ends DN one FB period after the stop
    if rs["dn_off"] > vdd / 2:
        raise ngs.BenchError(f"DN back to {rs['dn_off']:.2f} V after the slip flop stopped it (LOCK high)")
    if rs["dn2_min"] < vdd / 2:
        raise ngs.BenchError(f"DN fell to {rs['dn2_min']:.2f} V with REF stopped and LOCK low")
    out["dn_refstop_ns"] = 1e9 * rs["w_stop"]
    out["dn_refstop_off_v"] = rs["dn_off"]
    out["dn_refstop_unlocked_ns"] = 1e9 * rs["w_unl"]
    out["dn_refstop_return_ps"] = 1e12 * rs["w_ret"]
    out["dn_refstop_return_unlocked_ps"] = 1e12 * rs["w_ret2"]
    out["bias_startup_ibn_ua"] = bt["su_ibn_ua"]
    out["bias_startup_irn_ua"] = bt["su_irn_ua"]
    out["ring_filter_corner_khz"] = bt["f3db_rn"] / 1e3
    return out


def _bias_figures(out, bd, vdd):
    def drift(key):
        ref = bd[f"{key}_p27"]
        return max(abs(bd[f"{key}_m40"] / ref - 1), abs(bd[f"{key}_p125"] / ref - 1)) * 100
    out["bias_drift_pct"] = max(drift("ibn"), drift("irn"))
    out["bias_drift_vbp_vrp_pct"] = max(drift("ibp"), drift("irp"))
    out["i_vbn_unit_ua"] = bd["ibn_c"]
    out["i_vrn_unit_ua"] = bd["irn_c"]
    out["i_vbp_unit_ua"] = bd["ibp_c"]
    out["i_vrp_unit_ua"] = bd["irp_c"]
    out["i_bias_ua"] = bd["idd_c"]
    out["power_bias_uw"] = bd["idd_c"] * vdd
    out["bias_off_max_vbn_vrn_v"] = max(bd["off_vbn"], bd["off_vrn"])
    out["bias_off_min_vbp_vrp_v"] = min(bd["off_vbp"], bd["off_vrp"])
    out["bias_rout_vbn_kohm"] = (bd["vbn_b"] - bd["vbn_a"]) / 1e-6 / 1e3
    return out


if __name__ == "__main__":
    for key, value in measure(ngs.corner()).items():
        print(f"{key} = {value:.6g}")
