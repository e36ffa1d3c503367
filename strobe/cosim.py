"""Loop logic in ngspice through d_cosim and Icarus Verilog."""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("mash11.sv", "dtc_lms.sv", "pump_trim.sv", "loop_logic.sv")]
LIBVVP = Path("/usr/local/lib/ngspice/libvvp.so")

INPUTS = ["div", "sense"]
OUTPUTS = ([f"p{i}" for i in range(5)] + [f"code{i}" for i in range(10)]
           + [f"trim{i}" for i in range(5)])

DEFAULTS = {
    "nint": 16,
    "frac": 314573,
    "recip_n": None,
    "k_init": 5000.0,
    "trim_init": 16,
    "mu_fast": 1,
    "mu_slow": 4,
    "mu_track": 15,
    "mash_en": 1,
    "trim_en": 0,
    "lms_en": 0,
    "mu_cycles": 2000,
    "trim_window": 64,
    "reversals": 3,
    "reset_ps": 1,
    "logic_delay_ps": 100,
    "edge_ps": 20,
    "vdd": 0.7,
}


class CosimError(RuntimeError):
    pass


def settings(presets):
    """Presets merged over the defaults, with the derived register values."""
    unknown = set(presets) - set(DEFAULTS)
    if unknown:
        raise CosimError("unknown presets: " + ", ".join(sorted(unknown)))
    values = dict(DEFAULTS, **presets)
    n_ratio = values["nint"] + values["frac"] / 2**20
    if not 12 <= values["nint"] <= 19 or not 0 <= values["frac"] < 2**20:
        raise CosimError(f"nint {values['nint']} or frac {values['frac']} out of range")
    if values["recip_n"] is None:
        values["recip_n"] = round(2**21 / n_ratio)
    values["k_word"] = round(values["k_init"] * 2**16)
    if not 0 < values["k_word"] < 2**30 or not 0 <= values["recip_n"] < 2**18:
        raise CosimError("k_init or recip_n does not fit its register")
    if not 0 <= values["trim_init"] < 32:
        raise CosimError(f"trim_init {values['trim_init']} out of range")
    return values


def wrapper(values):
    """Top module for d_cosim: scalar ports, inputs first, presets tied off."""
    ports = ",\n".join([f"    input  wire {name}" for name in INPUTS]
                       + [f"    output wire {name}" for name in OUTPUTS])
    return f"""`timescale 1ps / 1ps
module cosim_top (
{ports}
);
    wire [4:0] p;
    wire [9:0] code;
    wire [4:0] trim;
    reg        rst_n;

    // Reset pulse at the start, since ngspice has no reset net for the logic
    initial begin
        rst_n = 1'b0;
        #{values['reset_ps']} rst_n = 1'b1;
    end

    loop_logic #(
        .MU_CYCLES     ({values['mu_cycles']}),
        .K_RESET       (30'd{values['k_word']}),
        .RECIP_N_RESET (18'd{values['recip_n']}),
        .TRIM_WINDOW   ({values['trim_window']}),
        .REVERSALS     ({values['reversals']}),
        .TRIM_RESET    (5'd{values['trim_init']})
    ) logic_core (
        .div (div), .rst_n (rst_n), .sense (sense),
        .mash_en (1'b{values['mash_en']}), .trim_en (1'b{values['trim_en']}),
        .lms_en (1'b{values['lms_en']}), .hold (1'b0),
        .nint (5'd{values['nint']}), .frac (20'd{values['frac']}),
        .recip_n (18'd{values['recip_n']}), .k_init (30'd{values['k_word']}),
        .trim_init (5'd{values['trim_init']}),
        .mu_fast (4'd{values['mu_fast']}), .mu_slow (4'd{values['mu_slow']}),
        .mu_track (4'd{values['mu_track']}),
        .p (p), .code (code), .trim (trim), .k (), .trim_settled (), .clipped (), .cal_fail ()
    );

{chr(10).join(f"    assign p{i} = p[{i}];" for i in range(5))}
{chr(10).join(f"    assign code{i} = code[{i}];" for i in range(10))}
{chr(10).join(f"    assign trim{i} = trim[{i}];" for i in range(5))}
endmodule
"""


def build(folder, presets, name="logic", nodes=None):
    """Compile the loop logic for d_cosim into FOLDER.

    Returns the .vvp path and the SPICE lines that bridge it: an adc_bridge
    from the analog nets div and sense, the d_cosim instance, and a dac_bridge
    to p0..p4, code0..code9 and trim0..trim4. NODES renames any of those nets.
    """
    values = settings(presets)
    nodes = dict(nodes or {})
    unknown = set(nodes) - set(INPUTS + OUTPUTS)
    if unknown:
        raise CosimError("unknown nets: " + ", ".join(sorted(unknown)))
    net = {port: nodes.get(port, port) for port in INPUTS + OUTPUTS}

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / f"{name}_top.v"
    source.write_text(wrapper(values))
    vvp = folder / f"{name}.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-s", "cosim_top", "-o", str(vvp), str(source)]
                          + [str(path) for path in RTL],
                          capture_output=True, text=True)
    if proc.returncode != 0 or not vvp.exists():
        raise CosimError("iverilog failed: " + (proc.stderr or proc.stdout).strip())

    vdd = values["vdd"]
    edge = values["edge_ps"] * 1e-12
    digital_in = " ".join(f"{name}_{port}" for port in INPUTS)
    digital_out = " ".join(f"{name}_{port}" for port in OUTPUTS)
    lines = [
        f"* {name}: loop logic in Icarus through d_cosim",
        f"a{name}_adc [{' '.join(net[port] for port in INPUTS)}] [{digital_in}] {name}_adc",
        f".model {name}_adc adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g}"
        " rise_delay=1e-12 fall_delay=1e-12",
        f"a{name} [{digital_in}] [{digital_out}] {name}_cosim",
        f'.model {name}_cosim d_cosim simulation="ivlng" sim_args=["{vvp}"]'
        f' lib_args=["{LIBVVP}"] delay={values["logic_delay_ps"] * 1e-12:.6g}',
        f"a{name}_dac [{digital_out}] [{' '.join(net[port] for port in OUTPUTS)}] {name}_dac",
        f".model {name}_dac dac_bridge out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g}"
        f" t_rise={edge:.6g} t_fall={edge:.6g}",
    ]
    return vvp, "\n".join(lines) + "\n"
