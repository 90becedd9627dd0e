"""Agreement bench: six linearity frames on transistors and in the model"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import blocks
from .bank import DARK_FC, ParameterError, bank_from, pedestal_fc, signoff_inputs
from .search import convert

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from channel_measure import MeasureError, two_point_fit  # noqa: E402

CHARGES_FC = (490.0, 10.0, 298.0, 106.0, 394.0, 202.0)
FRAME_DECK = ROOT / "benches/channel_frame.sp"
CHANNEL = ROOT / "spice/channel.spice"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
CODE_LINE = re.compile(r"^code\s*=\s*(\d+)\s*$", re.MULTILINE)


class AgreementError(Exception):
    pass


def frame_deck(header, netlist, charge_fc):
    """The channel bench's single-frame deck on the configured cells, at one charge."""
    body = FRAME_DECK.read_text()
    title, rest = body.split("\n", 1)
    include = ".include ../spice/channel.spice\n"
    if include not in rest or "$ROOT" not in rest:
        raise AgreementError(f"{FRAME_DECK} no longer has its channel include and $ROOT")
    rest = rest.replace(include, "").replace("$ROOT", str(ROOT))
    rest, count = re.subn(r"^\.param qburst=\S+", f".param qburst={charge_fc:g}", rest, flags=re.MULTILINE)
    if count != 1:
        raise AgreementError(f"{FRAME_DECK} has no single .param qburst line")
    return (f"{title}\n.include {header}\n.include {netlist}\n.include {CHANNEL}\n" + rest)


def run_frame(folder, header, netlist, charge_fc):
    """One frame as its own one-thread ngspice job; its code."""
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(Path(pdk_root) / "ihp-sg13g2" / SPICEINIT, folder / ".spiceinit")
    (folder / "frame.sp").write_text(frame_deck(header, netlist, charge_fc))
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk_root, OMP_NUM_THREADS="1")
    print(f"agreement: frame at {charge_fc:g} fC in {folder}", file=sys.stderr, flush=True)
    with open(folder / "frame.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "frame.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    return read_code(folder / "frame.log", result.returncode)


def read_code(log_path, returncode=0):
    text = Path(log_path).read_text(errors="replace")
    if returncode != 0:
        raise AgreementError(f"ngspice exited {returncode}, see {log_path}")
    if re.search(r"^\s*Error", text, re.MULTILINE):
        raise AgreementError(f"ngspice reported an error, see {log_path}")
    codes = CODE_LINE.findall(text)
    if len(codes) != 1:
        raise AgreementError(f"expected one 'code = N' line in {log_path}, found {len(codes)}")
    code = int(codes[0])
    if not 0 <= code <= 1023:
        raise AgreementError(f"code {code} in {log_path} is not a 10-bit code")
    return code


def code_errors(charges, codes):
    """Each code's distance from the two-point fit of the set, in LSB."""
    try:
        slope, offset = two_point_fit(list(charges), list(codes))
    except MeasureError as error:
        raise AgreementError(str(error)) from None
    return np.asarray(codes, dtype=float) - (slope * np.asarray(charges) + offset)


def worst_difference(charges, transistor_codes, model_codes):
    """Worst difference between the two sets' code errors, in LSB."""
    difference = code_errors(charges, transistor_codes) - code_errors(charges, model_codes)
    return float(np.max(np.abs(difference)))


def model_codes(params, charges, root=ROOT):
    """Codes of the model for the bench's burst charges, with the pedestal and dark charge."""
    bank = bank_from(params)
    inputs = np.asarray(charges) + pedestal_fc(bank, root) + DARK_FC
    codes, _, _ = convert(bank, inputs)
    return [int(code) for code in codes]


def main():
    try:
        folder, header, netlist, environment = signoff_inputs("build/agreement")
    except ParameterError as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 2

    # Run the six frames and the model's block benches side by side
    try:
        with ThreadPoolExecutor(max_workers=len(CHARGES_FC) + 1) as pool:
            params_job = pool.submit(blocks.run, folder / "blocks", header, netlist, environment)
            frame_jobs = [pool.submit(run_frame, folder / f"frame_{index + 1}", header, netlist, charge)
                          for index, charge in enumerate(CHARGES_FC)]
            transistor = [job.result() for job in frame_jobs]
            params = params_job.result()
        model = model_codes(params, CHARGES_FC)
        errors_t = code_errors(CHARGES_FC, transistor)
        errors_m = code_errors(CHARGES_FC, model)
        difference = worst_difference(CHARGES_FC, transistor, model)
    except (AgreementError, blocks.BlockError, ParameterError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    for index, charge in enumerate(CHARGES_FC):
        print(f"agreement: {charge:g} fC reads {transistor[index]} on transistors ({errors_t[index]:+.2f} LSB) "
              f"and {model[index]} in the model ({errors_m[index]:+.2f} LSB)", file=sys.stderr)
    print(f"fit_error_transistors_lsb = {np.max(np.abs(errors_t)):.3f}")
    print(f"fit_error_model_lsb = {np.max(np.abs(errors_m)):.3f}")
    print(f"error_diff_lsb = {difference:.3f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
