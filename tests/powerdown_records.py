"""Synthetic records of the powerdown bench, shaped as benches/powerdown.sp drives it.

The input comes on at 0.2 ns. At +6 dBm en rises at 2.3 ns and falls at 14.3 ns, and the record
ends at 18.3 ns; at 0 dBm en rises at 1.5 ns and stays high to the record's end at 15.5 ns. Each
edge takes 100 ps, its half swing 50 ps in. The 60 GHz tone rises as 1 - exp(-t / tau) from en's
half swing and falls as exp(-t / OFF_TAU_NS) from the fall's, over a floor of FLOOR_DBM.
"""

import math

import numpy as np

NS = 1e-9
INPUT_ON_NS = 0.2
EDGES_NS = {6: (2.3, 14.3), 0: (1.5, None)}
END_NS = {6: 18.3, 0: 15.5}
STEP = 0.25e-12
OFF_TAU_NS = 0.25
FLOOR_DBM = -90.0
# the wake in units of tau: 1 - exp(-x) = 10^(-1/20), within 1 dB of the final level
WAKE_TAUS = -math.log(1.0 - 10 ** (-1.0 / 20.0))


def amplitude(dbm, load=50.0):
    return math.sqrt(2.0 * load * 1e-3 * 10 ** (dbm / 10.0))


def off_ns(case, floor_dbm=-40.0, off_tau_ns=OFF_TAU_NS):
    """Time from en's half swing down until exp(-t / off_tau) takes the tone from case['pout'] to floor_dbm."""
    return off_tau_ns * (case["pout"] - floor_dbm) / 20.0 * math.log(10.0)


def powerdown_vectors(case, pin_dbm, t=None, edges_ns=None, off_tau_ns=OFF_TAU_NS):
    """One run's vectors, with case's known answers: 'supply' (uA) and 'vbe' while off, 'tone' (the
    15 GHz leak in dBm while off), 'tau' (ns) and 'pout' (dBm) of the wake, 'wake_vbe' a dip of Vbe
    0.2 ns after en rises, 'vce' a peak of Vce 0.7 ns after en falls at +6 dBm, 3.5 ns after it rises at 0 dBm."""
    rise, fall = EDGES_NS[pin_dbm] if edges_ns is None else edges_ns
    if t is None:
        t = np.arange(0.0, END_NS[pin_dbm] * NS + 1e-16, STEP)

    def ramp(start_ns):
        return np.clip((t - start_ns * NS) / 100e-12, 0.0, 1.0)

    def since(start_ns):
        return np.maximum(t - (start_ns + 0.05) * NS, 0.0) / NS

    def between(start_ns, stop_ns):
        return (t > start_ns * NS) & (t < stop_ns * NS)

    en = ramp(rise)
    tone = amplitude(case["pout"]) * (1.0 - np.exp(-since(rise) / case["tau"]))
    off = t < rise * NS
    # the supply follows en from its half swing
    asleep = t < (rise + 0.05) * NS
    if fall is not None:
        en = en - ramp(fall)
        tone = tone * np.exp(-since(fall) / off_tau_ns)
        off |= t >= fall * NS
        asleep |= t >= (fall + 0.05) * NS
    tone = tone + amplitude(FLOOR_DBM)
    leak = amplitude(case["tone"]) * ramp(INPUT_ON_NS) * off
    vout = tone * np.cos(2 * np.pi * 60e9 * t) + leak * np.cos(2 * np.pi * 15e9 * t)
    # a spike of Vce and a dip of Vbe before the input is at full drive, which no figure may read
    early = between(0.1, 0.2)
    peak = between(fall + 0.7, fall + 0.8) if fall is not None else between(rise + 3.5, rise + 3.6)
    dip = between(rise + 0.2, rise + 0.3)
    return {
        "time": t, "vout": vout, "isup": np.where(asleep, case["supply"] * 1e-6, 0.01), "ven": 1.2 * en,
        "vce_a": np.where(early, 1.4, np.where(peak, case["vce"], np.where(off, 0.3, 1.1))),
        "vce_b": np.where(off, 0.2, 1.0),
        "vbe_a": np.where(early, -0.9, np.where(dip, case["wake_vbe"], np.where(off, -0.1, 0.85))),
        "vbe_b": np.where(off, case["vbe"], 0.8),
    }
