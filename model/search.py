"""Charge model of the non-restoring search"""

from dataclasses import dataclass, field

import numpy as np

# Units: charge in fC, capacitance in fF, voltage in V (so fC / fF = V)
P = (0, 1)
T = (2, 3)
N = (4, 5)
SHARE_PAIRS = {1: ((0, 2), (1, 3)), 0: ((4, 2), (5, 3))}

FORCE_DISCHARGE = 4
FIXED_POINT_STEPS = 4


@dataclass
class Bank:
    """Six units, the integrator and the imperfections that the search sees."""

    unit_ff: np.ndarray
    plate_ff: np.ndarray
    cf_ff: float
    sum_ff: float = 0.0
    vref2_v: float = 0.6
    vrefp_v: float = 1.1
    vrefn_v: float = 0.1
    offset_mv: float = 0.0
    gain_table: list = field(default_factory=list)
    bit_charge_ac: tuple = (0.0, 0.0)
    kickback_mv: tuple = (0.0, 0.0)
    bit_offset_mv: tuple = (0.0, 0.0)

    def __post_init__(self):
        self.unit_ff = np.asarray(self.unit_ff, dtype=float)
        self.plate_ff = np.asarray(self.plate_ff, dtype=float)
        if self.unit_ff.shape != (6,) or self.plate_ff.shape != (6,):
            raise ValueError("a bank has six units and six top plates")
        if np.any(self.unit_ff <= 0) or np.any(self.plate_ff < 0) or self.cf_ff <= 0:
            raise ValueError("capacitances must be positive")

    @property
    def total_ff(self):
        return self.unit_ff + self.plate_ff

    @property
    def range_fc(self):
        """Charge of one reservoir, P and N averaged: the units' own charge, whatever their plates carry."""
        p = np.sum(self.unit_ff[list(P)]) * (self.vref2_v - self.vrefn_v)
        n = np.sum(self.unit_ff[list(N)]) * (self.vrefp_v - self.vref2_v)
        return 0.5 * (p + n)

    def ota_error(self, vout):
        """SUM's distance from the virtual ground at an output level, from the gain over the swing."""
        if not self.gain_table:
            return np.zeros_like(vout)
        levels, gains_db = np.asarray(self.gain_table, dtype=float).T
        order = np.argsort(levels)
        gain = 10.0 ** (np.interp(vout, levels[order], gains_db[order]) / 20.0)
        return -(vout - self.vref2_v) / gain


class Frame:
    """State of one frame for a batch of input charges."""

    def __init__(self, bank, count):
        self.bank = bank
        self.total = bank.total_ff
        self.x = np.zeros((count, 6))
        self.offset = np.full(count, bank.offset_mv * 1e-3)
        self.vout = np.full(count, bank.vref2_v)
        self.error = np.zeros(count)
        self.v0 = np.full(count, bank.vref2_v)

    def add_plate_charge(self, plate, charge_fc):
        self.x[:, plate] += charge_fc / self.total[plate]

    def share(self, a, b, mask):
        """Two floating plates settle to their charge-weighted mean."""
        ca, cb = self.total[a], self.total[b]
        mean = (ca * self.x[:, a] + cb * self.x[:, b]) / (ca + cb)
        self.x[:, a] = np.where(mask, mean, self.x[:, a])
        self.x[:, b] = np.where(mask, mean, self.x[:, b])

    def discharge(self, plate, mask):
        """A top plate tied to VREF2 lies -r from the virtual ground."""
        self.x[:, plate] = np.where(mask, -self.offset, self.x[:, plate])

    def settle_output(self, vout_first, moved):
        """Output level once SUM has come back to within the OTA's error, by fixed-point steps."""
        cf, cs = self.bank.cf_ff, self.bank.sum_ff
        vout = vout_first
        for _ in range(FIXED_POINT_STEPS):
            error = self.bank.ota_error(vout)
            vout = vout_first + moved(error) + (1.0 + cs / cf) * (error - self.error)
        self.error = self.bank.ota_error(vout)
        return vout

    def integrate(self, charge_fc):
        """Charge drawn out of SUM raises OUT by Q / Cf."""
        first = self.vout + charge_fc / self.bank.cf_ff
        self.vout = self.settle_output(first, lambda error: 0.0)

    def transfer(self):
        """T joins SUM and its charge above the virtual ground moves onto Cf."""
        cf = self.bank.cf_ff
        ct = self.total[list(T)]
        held = self.x[:, list(T)] @ ct
        first = self.vout - held / cf
        self.vout = self.settle_output(first, lambda error: ct.sum() * error / cf)
        self.x[:, T[0]] = self.error
        self.x[:, T[1]] = self.error

    def leave_sum(self, event, n):
        """T leaves SUM with a sampled charge, and Cf keeps its opposite."""
        for plate in T:
            charge = event(f"leave_{n}_{plate}")
            self.add_plate_charge(plate, charge)
            self.integrate(charge)


def convert(bank, charges_fc, bits=10, path=None, events=None):
    """Codes of a batch of input charges (photodiode plus pedestal, in fC).

    path fixes the decisions (count x bits) so that small perturbations can be traced,
    and events adds charges (fC) or voltages (V) at named points of the frame. Returns
    the codes and the comparator's input (OUT - V0, in V) at every decision.
    """
    charges = np.atleast_1d(np.asarray(charges_fc, dtype=float))
    count = charges.size
    events = events or {}
    frame = Frame(bank, count)

    def event(name):
        return np.broadcast_to(np.asarray(events.get(name, 0.0), dtype=float), (count,))

    # Charge the reservoirs through SUM with the OTA holding it
    frame.offset = frame.offset + event("cal")
    vg_p = bank.vref2_v - bank.vrefn_v
    vg_n = bank.vref2_v - bank.vrefp_v

    # Release the tops, then take every bottom to VREF2
    step = bank.unit_ff / frame.total
    frame.x[:, list(P)] = step[list(P)] * vg_p
    frame.x[:, list(N)] = step[list(N)] * vg_n
    for plate in range(6):
        frame.add_plate_charge(plate, event(f"release_{plate}"))

    # Sample the reset level
    frame.v0 = frame.vout + event("sample")

    # FORCE: T takes half of P onto Cf while N loses one half
    every = np.ones(count, dtype=bool)
    for a, b in SHARE_PAIRS[1]:
        frame.share(a, b, every)
        frame.add_plate_charge(a, event(f"share_0_{a}"))
        frame.add_plate_charge(b, -event(f"share_0_{a}"))
    frame.transfer()
    frame.leave_sum(event, 0)
    frame.discharge(FORCE_DISCHARGE, every)
    frame.add_plate_charge(FORCE_DISCHARGE, event("discharge_0"))
    frame.share(N[0], N[1], every)
    frame.add_plate_charge(N[0], event("join_0"))
    frame.add_plate_charge(N[1], -event("join_0"))

    # INT: the burst and the pedestal
    frame.integrate(charges + event("input"))

    # Non-restoring search
    parity_p = np.zeros(count, dtype=int)
    parity_n = np.ones(count, dtype=int)
    decisions = np.zeros((count, bits), dtype=bool)
    inputs = np.zeros((count, bits))
    const_ac, decision_ac = bank.bit_charge_ac
    high_mv, low_mv = bank.kickback_mv
    offset_high_mv, offset_low_mv = bank.bit_offset_mv
    for n in range(bits):
        if n > 0:
            choice = decisions[:, n - 1]

            # Share T with the chosen reservoir
            for value in (1, 0):
                mask = choice == bool(value)
                for a, b in SHARE_PAIRS[value]:
                    frame.share(a, b, mask)
            for a, b in SHARE_PAIRS[1]:
                frame.add_plate_charge(b, np.where(choice, event(f"share_{n}_{b}"), 0.0))
                frame.add_plate_charge(a, -np.where(choice, event(f"share_{n}_{b}"), 0.0))
            for a, b in SHARE_PAIRS[0]:
                frame.add_plate_charge(b, np.where(~choice, event(f"share_{n}_{b}"), 0.0))
                frame.add_plate_charge(a, -np.where(~choice, event(f"share_{n}_{b}"), 0.0))

            # Switch charge of the cycle, constant and decision-dependent
            sign = np.where(choice, 1.0, -1.0)
            frame.vout = frame.vout - (const_ac + decision_ac * sign) * 1e-3 / bank.cf_ff

            # Transfer T while the other reservoir discharges its next half
            frame.transfer()
            frame.leave_sum(event, n)
            first_n = np.where(parity_n == 1, N[1], N[0])
            first_p = np.where(parity_p == 1, P[1], P[0])
            for plate in range(6):
                mask = (choice & (first_n == plate)) | (~choice & (first_p == plate))
                frame.discharge(plate, mask)
                frame.add_plate_charge(plate, np.where(mask, event(f"discharge_{n}"), 0.0))
            parity_n = np.where(choice, 1 - parity_n, parity_n)
            parity_p = np.where(choice, parity_p, 1 - parity_p)

            # Rejoin the halves of the discharged reservoir
            frame.share(N[0], N[1], choice)
            frame.share(P[0], P[1], ~choice)
            join = event(f"join_{n}")
            frame.add_plate_charge(N[0], np.where(choice, join, 0.0))
            frame.add_plate_charge(N[1], np.where(choice, -join, 0.0))
            frame.add_plate_charge(P[0], np.where(~choice, join, 0.0))
            frame.add_plate_charge(P[1], np.where(~choice, -join, 0.0))

        # Compare OUT with V0; the strobe then kicks V0
        # OUT is still ringing from T's departure at the strobes of bits 2 to 10, not at bit 1's.
        inputs[:, n] = frame.vout - frame.v0 + event(f"decision_{n}")
        if n > 0:
            inputs[:, n] += np.where(choice, offset_high_mv, offset_low_mv) * 1e-3
        if path is None:
            decisions[:, n] = inputs[:, n] > 0.0
        else:
            decisions[:, n] = path[:, n]
        frame.v0 = frame.v0 + np.where(decisions[:, n], high_mv, low_mv) * 1e-3

    weights = 2 ** np.arange(bits - 1, -1, -1)
    codes = decisions.astype(int) @ weights
    return codes, inputs, decisions
