# vista-strobe

vista-strobe is a fractional-N clock synthesiser IP for the DRAM PHY of a mobile SoC. It makes the
3.2 to 4.8 GHz write clock from a 250 MHz reference on ASAP7 FinFETs at 0.7 V ±5%, -40 to 125 °C,
as a pre-layout design on the kit's predictive models. A second-order MASH dithers the divider
between 11 and 21, and a digital-to-time converter (DTC) in the reference path delays each
reference edge by the MASH's accumulated quantisation error, so the phase detector sees almost no
fractional-N error. A sense flip-flop at the detector gives the sign of what is left, and sign-LMS
correlates it with the MASH residue to hold the DTC gain.

```
 ref_in ──► DTC ──refd──►┌──────┐ up/upb ┌────┐      ┌─────┐ vctrl ┌───────────┐
           ▲ code[9:0]   │ PFD  ├───────►│ CP ├─────►│ LF  ├──────►│ ring VCO  ├──► obuf ──► clk_out
           │      div ──►│+sense│ dn/dnb └────┘      └─────┘       │ band[4:0] │        (250 fF)
           │             └──┬───┘          ▲ icp[3:0] ▲ pre[1:0]   └─────┬─────┘
           │     sense, wide│              │ trim[4:0]│                  │ vco
           │                ▼              │          │          ┌───────▼───────┐
           └──────────── logic (rtl/) ─────┴──────────┴──────────┤ 2/3 TSPC chain├──► div
                 MASH, LMS, pump trim                            │ p[4:0], retime│
                                 bias (constant-gm) ─► all       └───────────────┘
```

Every analog block is a transistor-level xschem schematic in `cells/`. The divider chain and the
top level are SPICE in `spice/`, and the loop logic is SystemVerilog in `rtl/`, co-simulated in
ngspice through d_cosim and Icarus. This release is the first cut of the whole loop. It locks at
the typical corner, and most of the specification is still open (see Results and
`signoff/pending`).

## Results

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off command of this machine kind (`signoff help`). It runs
the benches in `signoff/vista_strobe.toml` at the typical, slow and fast corners and holds each
figure to the locked limits in `signoff/vista_strobe.limits.toml`, an equal copy of the locked
specification limits. Only a last line of `SIGNOFF PASS` is signed off. Today the run ends
`SIGNOFF OPEN`, because the rows and parts in `signoff/pending` are not met or not built yet.

## Commands

Two commands do all the set-up on a fresh machine of this kind (they install the Python and
Debian packages, then build the netlists from the schematics and check the RTL):

| Command | What it does |
|---|---|
| `make loop` | main job: the closed loop on transistors at the typical corner, `signoff sim signoff/vista_strobe.toml loop --corner tt` |
| `make test` | the project's tests (`pytest`) |

CI (`.ci/run`) runs `make test`, then `signoff run` on each configuration in `signoff/`.

Other targets: `make netlists` builds `build/netlist/*.spice` from `cells/*.sch` with xschem and
adds the 0.15 fF wire load to every local net (`tools/wire_load.py`). `make rtl` lints the RTL
with Verilator and synthesises it with Yosys. One bench at one corner runs with
`signoff sim signoff/vista_strobe.toml BENCH --corner tt`.

## Layout

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, project symbols for the ASAP7 devices |
| `spice/` | divider chain (`divider.sp`) and the top subcircuit `vista_strobe` |
| `rtl/` | `mash11`, `dtc_lms`, `pump_trim` and the top `loop_logic` |
| `benches/` | command benches run by `signoff`, one per bench name of the limits |
| `strobe/` | ngspice runner, waveform measurements and co-simulation support used by the benches |
| `tests/` | pytest tests of the measurements, the RTL and the co-simulation |
| `doc/` | datasheet, block notes, design review and notes on design failures |
| `signoff/` | sign-off configuration, locked limits and the pending list |
