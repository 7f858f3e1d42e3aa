# ============================================================================
# refpath.py    reference path of the top level for partial decks
# ============================================================================

def reference_path():
    """The chip's reference path and its loads, wired as in spice/hebedge.sp, for the coupling and trim runs."""
    codes = {name: " ".join(f"t{name}{bit}" for bit in range(6, -1, -1)) for name in "zhl"}
    return [
        "xrefbias refin sig vcm zlo zhi hlo hhi llo lhi tap1 tap0 vpreset vref_cp vdd 0 refbias",
        "xbias ib0 ib1 ib2 vdd 0 bias",
        f"xcmp_zero sig zlo zhi {codes['z']} ib0 cz vdd 0 comparator",
        f"xcmp_high sig hlo hhi {codes['h']} ib1 ch vdd 0 comparator",
        f"xcmp_low  sig llo lhi {codes['l']} ib2 cl vdd 0 comparator",
        "xcombiner cz ch cl refm ref0 vdd 0 edge_combiner",
        "xpfd refm low low up upb dn dnb vdd 0 pfd",
        "xbb refm low low low low low low low bb0 bb1 bb2 bb3 bb4 bb5 vdd 0 bbflops",
        "xbuf_ref0 ref0 0 0 vdd vdd ref0_out sky130_fd_sc_hd__buf_2",
        "xbuf_high ch 0 0 vdd vdd high_o sky130_fd_sc_hd__buf_1",
        "xbuf_low  cl 0 0 vdd vdd low_o sky130_fd_sc_hd__buf_1",
        "Vlow low 0 0",
        "Cw_sig sig 0 20f $ as in the top level",
        "Cw_cz cz 0 5f",
        "Cw_ch ch 0 6f",
        "Cw_cl cl 0 6f",
        "Cw_refm refm 0 10f",
        "Cw_ref0 ref0 0 8f",
        "Cl_ref0 ref0_out 0 5f",
        "Cl_high high_o 0 5f",
        "Cl_low low_o 0 5f",
    ]
