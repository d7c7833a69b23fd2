"""The calibration logic inside ngspice: Icarus build and the d_cosim instance with its bridges."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "rtl" / "aegle_cal_cosim.sv", ROOT / "rtl" / "aegle_cal_fsm.sv")
TOP = "aegle_cal_cosim"

# din and dout of aegle_cal_cosim, bit 0 first; buses as (name, width)
INPUTS = ("clk", "rst_n", "cal_en", "cal_start", "dec")
OUTPUTS = (("code_b", 7), ("code_d", 7), ("code_b_n", 7), ("code_d_n", 7), ("det_en", 1), ("sel_p", 1),
           ("sel_n", 1), ("sel_x", 1), ("sample", 1), ("latch", 1), ("cal_done", 1), ("pin_en", 1))


# first bit of the wrapper's second output port; the shim carries at most 32 bits a port
SPLIT = 28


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


def bits():
    """dout's bits, bit 0 first, each as (signal, index in its bus or None)."""
    names = []
    for signal, width in OUTPUTS:
        names += [(signal, i if width > 1 else None) for i in range(width)]
    return names


def node_name(nodes, signal, index):
    node = nodes.get(signal)
    if node is None:
        return None
    return node[index] if index is not None else node


def lines(vvp, inputs, outputs, name="cal", delay=100e-12, edge=100e-12):
    """ngspice lines for the logic between analog nodes at vdd_dig levels.

    inputs maps each of INPUTS to a node; outputs maps a signal of OUTPUTS to a node, or a bus to a
    list of nodes, bit 0 first. An output that is not given stays on a digital node of its own.
    delay is the bridges' and the logic's delay, edge the rise and fall time of the outputs.
    """
    missing = [signal for signal in INPUTS if signal not in inputs]
    if missing:
        raise CosimError(f"inputs without a node: {', '.join(missing)}")
    for signal, width in OUTPUTS:
        node = outputs.get(signal)
        if width > 1 and node is not None and len(node) != width:
            raise CosimError(f"{signal} needs {width} nodes")

    # d_cosim's nodes follow the module's ports in their order, and within a port the Icarus
    # shim takes the most significant bit first. The input is din[4] to din[0], the outputs
    # dout[27] to dout[0] and then dout_high[35] to dout_high[28].
    digital_in = [f"{name}_{signal}" for signal in INPUTS]
    digital_out = [f"{name}_{signal}" + ("" if index is None else f"_{index}") for signal, index in bits()]
    cosim_out = digital_out[SPLIT - 1::-1] + digital_out[:SPLIT - 1:-1]
    text = [
        f"* calibration logic {name}: Icarus through d_cosim",
        f"a{name}_in [{' '.join(inputs[signal] for signal in INPUTS)}] [{' '.join(digital_in)}] {name}_in",
        f".model {name}_in adc_bridge in_low={{vdd_dig/2}} in_high={{vdd_dig/2}} "
        f"rise_delay={delay:g} fall_delay={delay:g}",
        f"a{name} [{' '.join(reversed(digital_in))}] [{' '.join(cosim_out)}] {name}_logic",
        f".model {name}_logic d_cosim simulation=\"ivlng\" sim_args=[\"{Path(vvp).resolve()}\"] delay={delay:g}",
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
