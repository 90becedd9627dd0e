"""Model bench: block parameters, then DNL and noise"""

import json
import sys

from . import blocks
from .bank import PHOTODIODE_FF, TERMS, ParameterError, bank_from, only, signoff_inputs
from .linearity import LinearityError, worst_dnl
from .noise import noise_terms


def report(params, out=sys.stdout):
    """Print every figure of the model as name = number."""
    bank = bank_from(params)
    lsb = bank.range_fc / 1024

    def show(name, value, digits=4):
        print(f"{name} = {value:.{digits}g}", file=out, flush=True)

    show("range_fc", bank.range_fc)
    show("lsb_fc", lsb)

    # DNL with every measured term, then each term alone
    dnl10, missing, code = worst_dnl(bank, bits=10)
    show("dnl_lsb", dnl10)
    show("missing_codes", missing)
    show("dnl_worst_code", code)
    for term in TERMS:
        show(f"dnl_{term}_lsb", worst_dnl(only(bank, term), bits=10)[0])
    dnl11, missing11, _ = worst_dnl(bank, bits=11)
    show("dnl11_lsb", dnl11)
    show("missing_codes_11bit", missing11)

    # Noise at the worst decision, each term in LSB rms
    noise = params["noise"]
    terms, total, decision = noise_terms(
        bank, params["temp_c"], params["cos_ff"], PHOTODIODE_FF, params["hold_ff"],
        noise["comparator_mv"], noise["ota_decision_mv"], noise["ota_sample_mv"])
    for name, value in terms.items():
        show(f"noise_{name}_lsb", value)
    show("noise_decision", decision)
    show("noise_lsb", total)


def main():
    try:
        folder, header, netlist, corner = signoff_inputs("build/model")
    except ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    print(f"model: block benches in {folder}", file=sys.stderr, flush=True)
    try:
        params = blocks.run(folder, header, netlist, corner)
        (folder / "params.json").write_text(json.dumps(params, indent=1))
        print("model: parameters in params.json; running the search", file=sys.stderr, flush=True)
        report(params)
    except (blocks.BlockError, ParameterError, LinearityError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
