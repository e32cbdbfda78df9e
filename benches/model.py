"""Real-number model against the transistors at the corner that signoff sets.

The model takes its loop parameters from the offset and loop benches run here, converts +0.5 mV
and -0.5 mV (or the inputs of --inputs) without noise, and the whole circuit converts the same
inputs. agree_pct is the largest of the relative differences in decision cycles.
"""

import argparse
import os
import sys
from pathlib import Path

from concurrent.futures import ThreadPoolExecutor

from conversion import conversion, decision, link_logic
from simulation import ROOT, BenchError
from loop_parameters import measure, printed

sys.path.insert(0, str(ROOT))
from model.harness import CELLS, HarnessError, run  # noqa: E402

INPUTS = (0.5e-3, -0.5e-3)


def agreement(model_cycles, circuit_cycles):
    """Largest relative difference in %, over pairs of (model, circuit) cycle counts."""
    if not model_cycles or len(model_cycles) != len(circuit_cycles):
        raise BenchError("the model and the circuit converted different inputs")
    if any(cycles <= 0 for cycles in circuit_cycles):
        raise BenchError("a transistor conversion has no cycles")
    return max(abs(model - circuit) / circuit * 100 for model, circuit in zip(model_cycles, circuit_cycles))


def model_conversions(folder, parameters, inputs):
    """Cycles and bit of the noiseless model for each input, as cell 0 of a column."""
    dies = [(0.0, [vin] + [1e-3] * (CELLS - 1)) for vin in inputs]
    reads = run(folder, "model", parameters, dies, reads=1, seed=1, noise=False)
    return [(read.cycles[0], read.bit(0)) for read in reads]


def side(vin, inputs):
    """Suffix of an input's figures: pos and neg for the pair that the row judges."""
    if tuple(inputs) == INPUTS:
        return "pos" if vin > 0 else "neg"
    return f"{'pos' if vin > 0 else 'neg'}_{abs(vin) * 1e6:.0f}uv"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--inputs", default="0.5,-0.5", help="inputs in mV, with commas between them")
    inputs = tuple(float(value) * 1e-3 for value in parser.parse_args().inputs.split(","))
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    parameters, _ = measure(folder, header, netlist)
    for name, value in printed(parameters).items():
        print(f"{name} = {value:.6g}")

    model = model_conversions(folder, parameters, inputs)
    # The conversions run side by side, as this bench is the longest of a signoff run and would
    # otherwise end it alone.
    link_logic(folder)
    with ThreadPoolExecutor(max_workers=len(inputs)) as pool:
        jobs = [pool.submit(conversion, vin, folder, header, netlist, tag=f"_{side(vin, inputs)}") for vin in inputs]
        results = [job.result()[2] for job in jobs]
    circuit = [decision(vin, result["t_rel"], result["t_end"], result["flag_v"], result["key_v"], vdd)
               for vin, result in zip(inputs, results)]

    for vin, (model_cycles, model_bit), (circuit_cycles, circuit_correct) in zip(inputs, model, circuit):
        suffix = side(vin, inputs)
        expected = 1 if vin > 0 else 0
        print(f"model_cycles_{suffix} = {model_cycles}")
        print(f"model_correct_{suffix} = {int(model_bit == expected)}")
        print(f"circuit_cycles_{suffix} = {circuit_cycles}")
        print(f"circuit_correct_{suffix} = {circuit_correct}")
    print(f"agree_pct = {agreement([cycles for cycles, _ in model], [cycles for cycles, _ in circuit]):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, HarnessError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
