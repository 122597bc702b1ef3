# ---------------------------------------------------------------------------
# model.py   Real-number model against the transistor column
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

from benches import model_blocks as blocks
from benches import model_column as column
from benches.model_decks import ROOT, run
from benches.waves import MeasureError, read_wrdata

DECKS = {
    "amp_ac":       "benches/model/amp_ac.sp",
    "amp_offset":   "benches/model/amp_offset.sp",
    "cdac_weights": "benches/cdac_weights.sp",
    "comp_offset":  "benches/model/comp_offset.sp",
    "column":       "benches/model/column.sp",
}
MODEL_SOURCES = ["model/quacol_model.sv", "rtl/quacol_sar.sv", "model/quacol_model_bench.sv"]

# Blocks simulated from their layouts, never from a deck's own copy
DRAWN = ("quacol_core", "quacol_comp", "quacol_cdac", "quacol_feedback")

# Parameter file of the model, in SI units
PARAMETERS = ["vref", "cu", "cf", "amp_gain_db", "amp_beta", "amp_offset", "amp_reset_offset",
              "cdac_gain", "cdac_offset", "cdac_weight4", "cdac_weight3", "cdac_weight2",
              "cdac_weight1", "cdac_weight0", "comp_offset"]

# Figures printed for each parameter, and the comparator's hysteresis,
# which the model leaves out: name, value, scale
FIGURES = [
    ("cu_ff", "cu", 1e15), ("cf_ff", "cf", 1e15), ("amp_gain_db", "amp_gain_db", 1.0),
    ("amp_beta", "amp_beta", 1.0), ("amp_offset_mv", "amp_offset", 1e3),
    ("amp_reset_offset_mv", "amp_reset_offset", 1e3), ("cdac_gain", "cdac_gain", 1.0),
    ("cdac_offset_mv", "cdac_offset", 1e3), ("cdac_weight4_mv", "cdac_weight4", 1e3),
    ("cdac_weight3_mv", "cdac_weight3", 1e3), ("cdac_weight2_mv", "cdac_weight2", 1e3),
    ("cdac_weight1_mv", "cdac_weight1", 1e3), ("cdac_weight0_mv", "cdac_weight0", 1e3),
    ("comp_offset_mv", "comp_offset", 1e3),
    ("comp_hysteresis_mv", "comp_hysteresis", 1e3),
]

FRAME_LINE = re.compile(r"^frame (\d+) k (\d+) code (\d+) valid [01xz]$")
SAMPLE_LINE = re.compile(r"^frame (\d+) vsample (\S+)$")
VVP_ERROR = re.compile(r"error|fatal|warning", re.I)


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def parameter_text(values):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return "".join(f"{name:<18} {values[name]:.9g}\n" for name in PARAMETERS)


# ---------------------------------------------------------------------------
# Model run
# ---------------------------------------------------------------------------

def model_codes(text, order=column.ORDER):
    """Code and sampled output of each frame from the model testbench's output, by k."""
    codes, samples = {}, {}
    for line in text.splitlines():
        frame = FRAME_LINE.match(line.strip())
        sample = SAMPLE_LINE.match(line.strip())
        if frame:
            index, k, code = map(int, frame.groups())
            if index >= len(order) or order[index] != k or index in codes:
                raise MeasureError(f"unexpected model line: {line.strip()}")
            codes[index] = code
        elif sample:
            try:
                samples[int(sample.group(1))] = float(sample.group(2))
            except ValueError:
                raise MeasureError(f"unreadable model line: {line.strip()}") from None
    missing = [index for index in range(len(order)) if index not in codes or index not in samples]
    if missing:
        raise MeasureError(f"the model printed no code for frames {missing}")
    return {k: {"code": codes[index], "vod": samples[index]} for index, k in enumerate(order)}


def run_model(folder, parameters, order=column.ORDER, root=ROOT):
    folder = Path(folder)
    image = folder / "quacol_model.vvp"
    compile_log = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(root / path) for path in MODEL_SOURCES],
                                 capture_output=True, text=True)
    if compile_log.returncode != 0:
        raise MeasureError(f"iverilog failed: {compile_log.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(image), f"+model_params={parameters}",
                             "+order=" + ",".join(map(str, order))],
                            capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    (folder / "quacol_model.log").write_text(output)
    if result.returncode != 0 or VVP_ERROR.search(output):
        raise MeasureError(f"the model run failed (see {folder / 'quacol_model.log'})")
    return model_codes(result.stdout, order)


def code_difference(model, transistor):
    """Largest |model code - transistor code| over the values of k that both hold, all 17 required."""
    missing = [k for k in range(17) if k not in model or k not in transistor]
    if missing:
        raise MeasureError(f"no code for k = {missing}")
    return max(abs(model[k]["code"] - transistor[k]["code"]) for k in range(17))


def vod_difference(model, transistor):
    """Largest |model Vod - transistor Vod| over the 17 values, in V."""
    code_difference(model, transistor)
    return max(abs(model[k]["vod"] - transistor[k]["vod"]) for k in range(17))


# ---------------------------------------------------------------------------
# Testbench
# ---------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; the testbench runs under signoff")
    return {name: os.environ[name] for name in names}


def measure():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    vdd, vref = float(settings["SIGNOFF_VDD"]), float(settings["SIGNOFF_VREF"])
    cpu = {}

    def simulate(name):
        text, cpu[name] = run(ROOT / DECKS[name], folder, name, settings["SIGNOFF_HEADER"],
                              settings["SIGNOFF_NETLIST"], DRAWN)
        return text

    # block runs
    values = {"vref": vref}
    values.update(blocks.amp_small_signal(simulate("amp_ac")))
    simulate("amp_offset")
    values.update(blocks.amp_offsets(read_wrdata(folder / "amp_offset.dat", blocks.AMP_COLUMNS), vdd, vref))
    simulate("cdac_weights")
    values.update(blocks.cdac_parameters(read_wrdata(folder / "cdac_weights.dat", blocks.CDAC_COLUMNS), vdd, vref))
    simulate("comp_offset")
    values.update(blocks.comparator_offset(read_wrdata(folder / "comp_offset.dat", blocks.COMP_COLUMNS), vdd))

    # transistor column
    (folder / "model_column.vec").write_text(column.vectors())
    simulate("column")
    transistor = column.codes(read_wrdata(folder / "model_column.dat", column.COLUMNS), vdd)

    # model
    parameters = folder / "model_params.txt"
    parameters.write_text(parameter_text(values))
    model = run_model(folder, parameters)
    return values, transistor, model, cpu


def report(values, transistor, model, cpu):
    lines = [f"{name} = {values[parameter] * scale:.6g}" for name, parameter, scale in FIGURES]
    lines.append("k             " + " ".join(f"{k:6d}" for k in range(17)))
    lines.append("transistor    " + " ".join(f"{transistor[k]['code']:6d}" for k in range(17)))
    lines.append("model         " + " ".join(f"{model[k]['code']:6d}" for k in range(17)))
    lines.append("vod_t (mV)    " + " ".join(f"{1e3 * transistor[k]['vod']:6.1f}" for k in range(17)))
    lines.append("vod_m (mV)    " + " ".join(f"{1e3 * model[k]['vod']:6.1f}" for k in range(17)))
    lines += [f"{name}_cpu_s = {seconds:.1f}" for name, seconds in cpu.items()]
    lines.append(f"vod_diff_mv = {1e3 * vod_difference(model, transistor):.4g}")
    lines.append(f"code_diff_lsb = {code_difference(model, transistor)}")
    return "\n".join(lines)


def main():
    try:
        print(report(*measure()))
    except (MeasureError, OSError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
