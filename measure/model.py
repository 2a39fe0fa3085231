import subprocess
from pathlib import Path

from measure.waveform import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "rtl" / "wavdrop_ctrl.sv", ROOT / "model" / "wavdrop_model.sv", ROOT / "model" / "wavdrop_record.sv"]
RECORD_INTERVAL = 0.5e-9


def write_parameters(values, path):
    lines = [f"{name} {value:.9g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def write_load(points, path):
    Path(path).write_text("".join(f"{time:.12g} {current:.9g}\n" for time, current in points))


def compile_model(folder):
    image = Path(folder) / "wavdrop_record.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, MODEL_SOURCES)],
                          capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise MeasureError(f"the model does not compile: {done.stderr.strip()}")
    return image


def run_model(image, parameters, load, vin, stop, record, interval=RECORD_INTERVAL, timeout=3600):
    """Run the model once and return the record's columns."""
    command = ["vvp", "-n", str(image), f"+parameters={parameters}", f"+load={load}", f"+vin={vin:.6g}",
               f"+stop={stop:.9g}", f"+every={interval:.6g}", f"+record={record}"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    if done.returncode != 0 or "FATAL" in done.stdout or "ERROR" in done.stdout:
        raise MeasureError(f"the model stopped: {(done.stdout + done.stderr).strip()[-2000:]}")
    return read_wrdata(record, ("vout", "impa", "code"))
