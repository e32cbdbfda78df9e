"""Loop gains of int2 from the injections that benches/int2_loop.sp writes."""
import os
import numpy as np

STATES = {"phi1": 0, "phi2": 1, "reset": 2}
INJECTIONS = {"ida": 0, "idb": 1, "ica": 2, "icb": 3}


def load(state, injection, folder=None):
    name = f"loop_{STATES[state]}_{INJECTIONS[injection]}.txt"
    data = np.loadtxt(os.path.join(folder or os.environ.get("SIGNOFF_DIR", "."), name), skiprows=1)
    frequency = data[:, 0]
    columns = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(4)]
    return frequency, dict(zip(["vgd", "y2d", "cmc", "y2c"], columns))


def margin(frequency, gain):
    """Unity-gain frequency and phase margin of a return ratio."""
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    # A return ratio that starts above +45 degrees is positive feedback (a swapped sign), so its margin must come out negative
    if phase[0] > np.pi / 4:
        phase -= 2 * np.pi
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        return float("nan"), float("nan")
    k = below[0]
    x = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    ugf = np.exp(np.log(frequency[k - 1]) + x * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    angle = phase[k - 1] + x * (phase[k] - phase[k - 1])
    return ugf, 180 + np.degrees(angle)


def differential_ratio(a, b):
    """Return ratio of the input pair's transconductance, the only non-reciprocal link between the virtual grounds and y2."""
    z = np.array([[a["vgd"], b["vgd"]], [a["y2d"], b["y2d"]]]).transpose(2, 0, 1)
    m = np.linalg.inv(z)
    g = m[:, 1, 0] - m[:, 0, 1]
    passive = m.copy()
    passive[:, 1, 0] = m[:, 0, 1]
    return g * np.linalg.inv(passive)[:, 0, 1]


def common_mode_ratio(c, d):
    """Loop broken at the CMFB node, terminated by that node's own admittance."""
    z = np.array([[c["cmc"], d["cmc"]], [c["y2c"], d["y2c"]]]).transpose(2, 0, 1)
    m = np.linalg.inv(z)
    return -m[:, 0, 1] * m[:, 1, 0] / (m[:, 0, 0] * m[:, 1, 1])


def main():
    results = {}
    for state in STATES:
        frequency, a = load(state, "ida")
        _, b = load(state, "idb")
        results[state] = margin(frequency, differential_ratio(a, b))
        _, c = load(state, "ica")
        _, d = load(state, "icb")
        results["cm_" + state] = margin(frequency, common_mode_ratio(c, d))

    for state in STATES:
        print(f"pm_{state}_deg = {results[state][1]:.2f}")
        print(f"ugf_{state}_mhz = {results[state][0] / 1e6:.2f}")
        print(f"cm_pm_{state}_deg = {results['cm_' + state][1]:.2f}")
        print(f"cm_ugf_{state}_mhz = {results['cm_' + state][0] / 1e6:.2f}")
    print(f"pm_deg = {min(results[state][1] for state in STATES):.2f}")
    print(f"cm_pm_deg = {min(results['cm_' + state][1] for state in STATES):.2f}")
    print(f"ugf_mhz = {results['phi2'][0] / 1e6:.2f}")


if __name__ == "__main__":
    main()
