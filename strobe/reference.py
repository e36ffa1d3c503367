"""Reference path of the closed-loop decks: the 250 MHz source and the bench's kit inverter."""
FREF = 250e6
TREF = 1 / FREF
EDGE = 20e-12

BENCH_CELLS = """
.subckt bench_inv a z vdd vss
N1 z a vdd vdd pmos_rvt l=20n nfin=4
N2 z a vss vss nmos_rvt l=20n nfin=4
.ends
"""


def reference(vdd, delay):
    """250 MHz reference with real edges, through a kit inverter pair."""
    return [
        f"vref ref_src 0 PULSE(0 {vdd} {delay:.6g} {EDGE} {EDGE} {TREF / 2 - EDGE:.6g} {TREF:.6g})",
        "rref ref_src ref_gate 200",
        "xref1 ref_gate ref_mid vdd 0 bench_inv",
        "xref2 ref_mid ref_in vdd 0 bench_inv",
    ]
