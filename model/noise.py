"""Input-referred noise of the model"""

import numpy as np

from .search import N, P, SHARE_PAIRS, T, convert

BOLTZMANN = 1.380649e-23
PROBE_FC = 1.0

# Operating points at which the event noise is traced, in LSB of input
PROBE_CODES = (100.3, 511.7, 900.4)


def kt_joule(temp_c):
    return BOLTZMANN * (temp_c + 273.15)


def ktc_fc(temp_c, capacitance_ff):
    """rms charge that a switch leaves on a capacitance when it opens."""
    return np.sqrt(kt_joule(temp_c) * capacitance_ff * 1e-15) * 1e15


def event_sigmas(bank, temp_c, cos_ff, pd_ff, bits=10):
    """rms size of every switched-capacitor event, grouped by the term that it belongs to."""
    total = bank.total_ff
    groups = {"reservoir_charging": {}, "shares": {}, "discharges": {}, "joins": {},
              "t_leaving_sum": {}, "photodiode": {}, "cos_ktc": {}}

    def series(a, b):
        return total[a] * total[b] / (total[a] + total[b])

    for plate in range(6):
        groups["reservoir_charging"][f"release_{plate}"] = ktc_fc(temp_c, total[plate])
    for n in range(bits):
        for plate in T:
            groups["t_leaving_sum"][f"leave_{n}_{plate}"] = ktc_fc(temp_c, total[plate])
        if n == 0:
            for a, b in SHARE_PAIRS[1]:
                groups["shares"][f"share_0_{a}"] = ktc_fc(temp_c, series(a, b))
            groups["discharges"]["discharge_0"] = ktc_fc(temp_c, total[N[0]])
            groups["joins"]["join_0"] = ktc_fc(temp_c, series(*N))
            continue
        for plate in T:
            groups["shares"][f"share_{n}_{plate}"] = ktc_fc(temp_c, series(P[0], plate))
        groups["discharges"][f"discharge_{n}"] = ktc_fc(temp_c, total[P[0]])
        groups["joins"][f"join_{n}"] = ktc_fc(temp_c, series(*P))

    # The photodiode joins SUM for INT and leaves it after, a kT/C charge each time
    groups["photodiode"]["input"] = np.sqrt(2.0) * ktc_fc(temp_c, pd_ff)

    # kT/C on Cos moves the virtual ground that CAL leaves, in V
    groups["cos_ktc"]["cal"] = np.sqrt(kt_joule(temp_c) / (cos_ff * 1e-15))
    return groups


def sensitivities(bank, names, bits=10):
    """Change of the comparator input (V) at every decision for a unit step of each event.

    Events are charges (fC) except cal, a voltage (V). The decisions are held on the path
    of each probe input, so that the model stays linear in the step.
    """
    lsb = bank.range_fc / 2 ** bits
    worst = {name: np.zeros(bits) for name in names}
    for code in PROBE_CODES:
        charge = np.array([code * lsb])
        _, base, path = convert(bank, charge, bits=bits)
        for name in names:
            step = 1e-3 if name == "cal" else PROBE_FC
            _, moved, _ = convert(bank, charge, bits=bits, path=path, events={name: step})
            slope = (moved[0] - base[0]) / step
            worst[name] = np.maximum(worst[name], np.abs(slope))
    return worst


def noise_terms(bank, temp_c, cos_ff, pd_ff, hold_ff, comparator_mv, ota_decision_mv,
                ota_sample_mv, bits=10):
    """Each term in fC rms at SUM at every decision, and the worst total in LSB."""
    cf = bank.cf_ff
    lsb = bank.range_fc / 2 ** bits
    terms = {}

    # Voltages at the comparator's input, referred through Cf
    flat = np.ones(bits)
    terms["comparator"] = comparator_mv * 1e-3 * cf * flat
    terms["ota_decision"] = ota_decision_mv * 1e-3 * cf * flat
    terms["ota_sample"] = ota_sample_mv * 1e-3 * cf * flat
    terms["hold_ktc"] = np.sqrt(kt_joule(temp_c) / (hold_ff * 1e-15)) * cf * flat

    # Switched-capacitor events traced through the search
    groups = event_sigmas(bank, temp_c, cos_ff, pd_ff, bits=bits)
    names = [name for group in groups.values() for name in group]
    slopes = sensitivities(bank, names, bits=bits)
    for group, sigmas in groups.items():
        variance = np.zeros(bits)
        for name, sigma in sigmas.items():
            variance += (slopes[name] * sigma * cf) ** 2
        terms[group] = np.sqrt(variance)

    total = np.sqrt(sum(values ** 2 for values in terms.values()))
    worst = int(np.argmax(total))
    return {name: float(values[worst] / lsb) for name, values in terms.items()}, float(total[worst] / lsb), worst + 1
