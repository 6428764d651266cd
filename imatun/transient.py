from pathlib import Path

from .legs import fet, header
from .measure import delay, read_wrdata
from .runner import Job, run

PERIOD = 100e-9
EDGE = 50e-12
START = 5e-9


def delay_job(name, process, temp, vdd, sizing, netlists, code, vctrl):
    """Transient of the schematic delay cell into the NOR's a input, one rising clock edge."""
    bias = sizing["bench"]
    bits = [(code >> bit) & 1 for bit in range(4)]
    lines = header("delay cell transient", process, temp, vdd)
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    lines += [
        f"ibias vdd vbias {bias['current_ua'] * 1e-6:g}",
        *fet("diode", bias["diode"], "vbias", "vbias", "0"),
        f"vvctrl vctrl 0 {vctrl:g}",
        *[f"vtrim{bit} trim{bit} 0 {value * vdd:g}" for bit, value in enumerate(bits)],
        f"vclk clk 0 pulse(0 {vdd:g} {START:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
        "xdelay clk vctrl vbias trim0 trim1 trim2 trim3 a vdd 0 pulsegen_delay",
        "xnor a 0 c vdd 0 pulsegen_nor",
        ".control",
        f"tran 2p {START + 6e-9:g}",
        "wrdata wave.txt v(clk) v(a)",
        "echo RESULT done 1",
        ".endc",
        ".end",
    ]
    return Job(name, "\n".join(lines) + "\n", ["done"])


def measure_delay(runs_dir, name, vdd):
    time, (clk, a) = read_wrdata(Path(runs_dir) / name / "wave.txt", 2)
    return delay(time, clk, a, vdd / 2, "rise", "fall", after=START / 2)


def simulate_delay(runs_dir, process, temp, vdd, sizing, netlists, code, vctrl):
    name = f"tran_{process}_{temp:g}_c{code}_v{vctrl:g}"
    run(delay_job(name, process, temp, vdd, sizing, netlists, code, vctrl), runs_dir)
    return measure_delay(runs_dir, name, vdd)
