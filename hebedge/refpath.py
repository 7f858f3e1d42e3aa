# ============================================================================
# refpath.py    reference path of the top level for partial decks
# ============================================================================

INPUTS = {"zero": "in_zero", "high": "in_high", "low": "in_low"}
TAPS   = {"zero": "vcm", "high": "bias_high", "low": "bias_low"}
TRIMS  = {"zero": "z", "high": "h", "low": "l"}


def trim_nodes(name):
    return " ".join(f"t{TRIMS[name]}{bit}" for bit in range(6, -1, -1))


def reference_path():
    """The chip's reference path and its loads, wired as in spice/hebedge.sp, for the coupling and trim runs."""
    rails = "rail_lo rail_hi"
    return [
        f"xrefbias refin {INPUTS['zero']} {INPUTS['high']} {INPUTS['low']} "
        f"{TAPS['zero']} {TAPS['high']} {TAPS['low']} {rails} tap1 tap0 vpreset vref_cp vdd 0 refbias",
        "xbias ib0 ib1 ib2 vdd 0 bias",
        f"xcmp_zero {INPUTS['zero']} {rails} {trim_nodes('zero')} ib0 cz vdd 0 comparator",
        f"xcmp_high {INPUTS['high']} {rails} {trim_nodes('high')} ib1 ch vdd 0 comparator",
        f"xcmp_low  {INPUTS['low']} {rails} {trim_nodes('low')} ib2 cl vdd 0 comparator",
        "xcombiner cz ch cl refm ref0 vdd 0 edge_combiner",
        "xpfd refm low low up upb dn dnb vdd 0 pfd",
        "xbb refm low low low low low low low bb0 bb1 bb2 bb3 bb4 bb5 vdd 0 bbflops",
        "xbuf_ref0 ref0 0 0 vdd vdd ref0_out sky130_fd_sc_hd__buf_2",
        "xbuf_high ch 0 0 vdd vdd high_o sky130_fd_sc_hd__buf_1",
        "xbuf_low  cl 0 0 vdd vdd low_o sky130_fd_sc_hd__buf_1",
        "Vlow low 0 0",
        "Cw_in_zero in_zero 0 5f $ as in the top level",
        "Cw_in_high in_high 0 5f",
        "Cw_in_low in_low 0 5f",
        "Cw_cz cz 0 5f",
        "Cw_ch ch 0 6f",
        "Cw_cl cl 0 6f",
        "Cw_refm refm 0 10f",
        "Cw_ref0 ref0 0 8f",
        "Cl_ref0 ref0_out 0 5f",
        "Cl_high high_o 0 5f",
        "Cl_low low_o 0 5f",
    ]
