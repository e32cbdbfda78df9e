"""Writes the share cases of this folder, each in the layout of a `make budget-shares` run."""

import shutil
from pathlib import Path

FOLDER = Path(__file__).parent

NOMINAL = -0.001
# Each block's offset in mV over four samples, less the nominal offset
GM = [0.3, -0.3, 0.3, -0.3]
INT1 = [0.04, 0.04, -0.04, -0.04]
DAC = [0.02, -0.02, -0.02, 0.02]
FRONT = [0.01, 0.01, 0.01, -0.03]
# All at once departs from the sum of the blocks by 0.2 uV in the third sample
RESIDUAL = [0.0, 0.0, 0.0002, 0.0]

# Noise in uV at two corners, the worst at ff for some blocks and at ss for the others
NOISE = {
    "ff": {"vn_gm_uv": 15.5, "vn_int1_uv": 0.25, "vn_dac_uv": 0.02, "vn_other_uv": 0.004, "vn_chains_uv": 6.5,
           "vn_switches_uv": 6.9},
    "ss": {"vn_gm_uv": 14.0, "vn_int1_uv": 0.31, "vn_dac_uv": 0.01, "vn_other_uv": 0.006, "vn_chains_uv": 5.8,
           "vn_switches_uv": 7.1},
}


def post_log(values):
    lines = ["vn_uv = 15.6", "vn_drive_uv = 0.001", "vn_total_uv = 18.0"]
    return "\n".join(lines + [f"{name} = {value:g}" for name, value in values.items()]) + "\n"


def run_log(offsets):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "duty = 0.41972"]
    return "\n".join(lines + [f"offset_{block}_mv = {value:.6g}" for block, value in offsets.items()]) + "\n"


def sample_offsets(index):
    blocks = {"gm": GM[index], "int1": INT1[index], "dac": DAC[index], "front": FRONT[index]}
    offsets = {"all": NOMINAL + sum(blocks.values()) + RESIDUAL[index]}
    offsets.update({block: NOMINAL + value for block, value in blocks.items()})
    return offsets


def write(case, noise=NOISE, samples=4, spread=True, edit=None):
    root = FOLDER / case
    for corner, values in noise.items():
        path = root / "noise" / "spec" / "noise" / corner / "post.log"
        path.parent.mkdir(parents=True)
        path.write_text(post_log(values))
    bench = root / "offset" / "spec" / "offset_shares"
    for index in range(samples):
        path = bench / f"tt_sample_{index + 1}" / "run.log"
        path.parent.mkdir(parents=True)
        path.write_text(run_log(sample_offsets(index if spread else 0)))
    if edit:
        path, old, new = edit
        text = (root / path).read_text()
        assert old in text
        (root / path).write_text(text.replace(old, new))


for case in [path for path in FOLDER.iterdir() if path.is_dir()]:
    shutil.rmtree(case)

write("typical")
write("garbled_noise", edit=("noise/spec/noise/ss/post.log", "vn_gm_uv = 14", "vn_gm_uv = 14x"))
write("zero_noise", edit=("noise/spec/noise/ff/post.log", "vn_dac_uv = 0.02", "vn_dac_uv = 0"))
write("missing_offset", edit=("offset/spec/offset_shares/tt_sample_3/run.log", "offset_dac_mv", "offset_dac"))
write("garbled_offset", edit=("offset/spec/offset_shares/tt_sample_2/run.log", "offset_gm_mv = -0.301", "offset_gm_mv = -0.3.01"))
write("no_spread", spread=False)
write("one_sample", samples=1)
write("noise_only", samples=0)
