"""Loop gains of int2 from the injections that benches/int2_loop.sp writes."""
import os
import numpy as np

folder = os.environ.get("SIGNOFF_DIR", ".")


STATES = {"phi1": 0, "phi2": 1, "reset": 2}
INJECTIONS = {"ida": 0, "idb": 1, "ica": 2, "icb": 3}


def load(state, injection):
    name = f"loop_{STATES[state]}_{INJECTIONS[injection]}.txt"
    data = np.loadtxt(os.path.join(folder, name), skiprows=1)
    frequency = data[:, 0]
    columns = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(4)]
    return frequency, dict(zip(["vgd", "y2d", "cmc", "y2c"], columns))


def margin(frequency, gain):
    """Unity-gain frequency and phase margin of a return ratio."""
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        return float("nan"), float("nan")
    k = below[0]
    x = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    ugf = np.exp(np.log(frequency[k - 1]) + x * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    angle = phase[k - 1] + x * (phase[k] - phase[k - 1])
    return ugf, 180 + np.degrees(angle)


results = {}
for state in ["phi1", "phi2", "reset"]:
    # differential: return ratio of the input pair's transconductance, the only
    # non-reciprocal link between the virtual grounds and y2
    frequency, a = load(state, "ida")
    _, b = load(state, "idb")
    z = np.array([[a["vgd"], b["vgd"]], [a["y2d"], b["y2d"]]]).transpose(2, 0, 1)
    m = np.linalg.inv(z)
    g = m[:, 1, 0] - m[:, 0, 1]
    passive = m.copy()
    passive[:, 1, 0] = m[:, 0, 1]
    ratio = g * np.linalg.inv(passive)[:, 0, 1]
    results[state] = margin(frequency, ratio)

    # common mode: loop broken at the CMFB node, terminated by that node's own admittance
    _, c = load(state, "ica")
    _, d = load(state, "icb")
    z = np.array([[c["cmc"], d["cmc"]], [c["y2c"], d["y2c"]]]).transpose(2, 0, 1)
    m = np.linalg.inv(z)
    ratio = -m[:, 0, 1] * m[:, 1, 0] / (m[:, 0, 0] * m[:, 1, 1])
    results["cm_" + state] = margin(frequency, ratio)

for state in ["phi1", "phi2", "reset"]:
    print(f"pm_{state}_deg = {results[state][1]:.2f}")
    print(f"ugf_{state}_mhz = {results[state][0] / 1e6:.2f}")
    print(f"cm_pm_{state}_deg = {results['cm_' + state][1]:.2f}")
    print(f"cm_ugf_{state}_mhz = {results['cm_' + state][0] / 1e6:.2f}")
print(f"pm_deg = {min(results[s][1] for s in ['phi1', 'phi2', 'reset']):.2f}")
print(f"cm_pm_deg = {min(results['cm_' + s][1] for s in ['phi1', 'phi2', 'reset']):.2f}")
print(f"ugf_mhz = {results['phi2'][0] / 1e6:.2f}")
