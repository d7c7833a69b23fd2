"""The calibration logic inside ngspice: Icarus build and the d_cosim instance with its bridges."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = tuple(ROOT / "rtl" / name for name in ("aegle_cal_cosim.sv", "aegle_cal_fsm.sv", "aegle_dac_select.sv"))
TOP = "aegle_cal_cosim"

# din and the output ports of aegle_cal_cosim, bit 0 first; buses as (name, width)
INPUTS = ("clk", "rst_n", "cal_en", "cal_start", "dec")
PORTS = (
    (("select_b", 17), ("tap_b", 9), ("det_en", 1), ("sel_p", 1), ("sel_n", 1), ("sel_x", 1), ("sample", 1),
     ("latch", 1)),
    (("select_d", 17), ("tap_d", 9), ("cal_done", 1), ("pin_en", 1)),
    (("code_b", 7), ("code_d", 7)),
)
OUTPUTS = tuple(signal for port in PORTS for signal in port)

# the aegle_logic subcircuit's outputs as circuit/aegle.sp wires them, against the ports' signals
LOGIC_OUTPUTS = {
    "select_b": [f"sb{i}" for i in range(17)], "tap_b": [f"tb{i}" for i in range(9)],
    "select_d": [f"sd{i}" for i in range(17)], "tap_d": [f"td{i}" for i in range(9)],
    "det_en": "det_en", "sel_p": "sel_p", "sel_n": "sel_n", "sel_x": "sel_x", "sample": "sample", "latch": "latch",
    "cal_done": "cal_done", "pin_en": "pin_en",
}
CODES = ("code_b", "code_d")
LOGIC_PORTS = ("vss", "vdd_dig", "clk", "rst_n", "cal_en", "cal_start", "dec_dig",
               *LOGIC_OUTPUTS["select_b"], *LOGIC_OUTPUTS["tap_b"], *LOGIC_OUTPUTS["select_d"], *LOGIC_OUTPUTS["tap_d"],
               "det_en", "sel_p", "sel_n", "sel_x", "sample", "latch", "cal_done", "pin_en")


class CosimError(RuntimeError):
    pass


def build(folder, parameters=None, name="aegle_cal.vvp"):
    """Compiles the wrapper and the logic into folder/name; parameters go to the wrapper by -P."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / name
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(output)]
    for key, value in (parameters or {}).items():
        command.append(f"-P{TOP}.{key}={value}")
    command += [str(source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not output.exists():
        raise CosimError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return output


def bits(port=None):
    """The output bits, bit 0 first within each port, each as (signal, index in its bus or None)."""
    names = []
    for signal, width in (PORTS[port] if port is not None else OUTPUTS):
        names += [(signal, i if width > 1 else None) for i in range(width)]
    return names


def node_name(nodes, signal, index):
    node = nodes.get(signal)
    if node is None:
        return None
    return node[index] if index is not None else node


def lines(vvp, inputs, outputs, name="cal", delay=100e-12, edge=100e-12):
    """ngspice lines for the logic between analog nodes at vdd_dig levels; vvp as the deck will open it.

    inputs maps each of INPUTS to a node; outputs maps a signal of OUTPUTS to a node, or a bus to a
    list of nodes, bit 0 first. An output that is not given stays on a digital node of its own.
    delay is the bridges' and the logic's delay, edge the rise and fall time of the outputs.
    """
    # ngspice lowercases the netlist, quoted strings too, so the path must read the same in lower case
    if str(vvp) != str(vvp).lower():
        raise CosimError(f"{vvp}: ngspice would lowercase this path; give it relative to the deck's folder")
    missing = [signal for signal in INPUTS if signal not in inputs]
    if missing:
        raise CosimError(f"inputs without a node: {', '.join(missing)}")
    for signal, width in OUTPUTS:
        node = outputs.get(signal)
        if width > 1 and node is not None and len(node) != width:
            raise CosimError(f"{signal} needs {width} nodes")

    # d_cosim's nodes follow the module's ports in their order, and within a port the Icarus
    # shim takes the most significant bit first. The input is din[4] to din[0], and the outputs
    # are dout_a, dout_b and dout_c, each from its top bit down.
    def digital(signal, index):
        return f"{name}_{signal}" + ("" if index is None else f"_{index}")

    digital_in = [f"{name}_{signal}" for signal in INPUTS]
    digital_out = [digital(signal, index) for signal, index in bits()]
    cosim_out = [digital(signal, index) for port in range(len(PORTS)) for signal, index in reversed(bits(port))]
    text = [
        f"* calibration logic {name}: Icarus through d_cosim",
        f"a{name}_in [{' '.join(inputs[signal] for signal in INPUTS)}] [{' '.join(digital_in)}] {name}_in",
        f".model {name}_in adc_bridge in_low={{vdd_dig/2}} in_high={{vdd_dig/2}} "
        f"rise_delay={delay:g} fall_delay={delay:g}",
        f"a{name} [{' '.join(reversed(digital_in))}] [{' '.join(cosim_out)}] {name}_logic",
        f".model {name}_logic d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay={delay:g}",
    ]
    driven = [(digital, node_name(outputs, signal, index))
              for digital, (signal, index) in zip(digital_out, bits())]
    driven = [(digital, node) for digital, node in driven if node is not None]
    if driven:
        text += [
            f"a{name}_out [{' '.join(digital for digital, _ in driven)}] "
            f"[{' '.join(node for _, node in driven)}] {name}_out",
            f".model {name}_out dac_bridge out_low=0 out_high={{vdd_dig}} out_undef={{vdd_dig/2}} "
            f"t_rise={edge:g} t_fall={edge:g}",
        ]
    return text


def subcircuit(vvp, delay=100e-12, edge=100e-12):
    """The aegle_logic subcircuit of circuit/aegle.sp as the RTL in Icarus, with its bridges."""
    inputs = {"clk": "clk", "rst_n": "rst_n", "cal_en": "cal_en", "cal_start": "cal_start", "dec": "dec_dig"}
    # the codes also come out on nodes of the subcircuit's own, for the benches to read
    outputs = {**LOGIC_OUTPUTS, **{name: [f"{name}{i}" for i in range(7)] for name in CODES}}
    return [f".subckt aegle_logic {' '.join(LOGIC_PORTS)}", *lines(vvp, inputs, outputs, delay=delay, edge=edge),
            ".ends aegle_logic"]


def code(raw, bus, prefix="xdut.xlogic.", at=-1, vdd_dig=1.0):
    """A code from its bus's nodes in a raw file, at a time index."""
    return sum(int(raw[f"v({prefix}{bus}{i})"][at] > vdd_dig / 2) << i for i in range(7))


def failed(log_text):
    """The lines of an ngspice log that say the co-simulation did not run."""
    signs = ("mismatched XSPICE/co-simulator", "Unable to open input file", "has already run and can not be reused")
    return [line for line in log_text.splitlines() if any(sign in line for sign in signs)]

