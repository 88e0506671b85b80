#!/usr/bin/env python3
"""Linearity of the Inistep model after both trims, set from noisy tester readings"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac  # noqa: E402
import model_blocks  # noqa: E402
import tester  # noqa: E402
import trim  # noqa: E402

# Code converted in the core run, the same as the agreement bench's fitted code, so that the model's
# rows stand on parameters fitted the way the agreement bench judges them
FIT_CODE = 213
CODES = range(256)


def main():
    folder = Path(dac.environment("DIR"))

    # Measure the blocks and write the parameters
    params, _, others = model_blocks.block_parameters(folder / "blocks", [FIT_CODE])
    model_blocks.write_params(folder / "model.params", params)
    print(f"model: parameters in {folder / 'model.params'}", file=sys.stderr, flush=True)

    # Output noise of one conversion at this corner, as the datasheet estimates it
    sigma = tester.conversion_noise(folder / "noise")
    print(f"model: {sigma * 1e6:.1f} uV rms on each tester reading", file=sys.stderr, flush=True)

    # Convert every code untrimmed, and code 0 once more at the tester's second offset code
    model_blocks.compile_model(folder / "icarus")
    conversions = [(code, 0, 0) for code in CODES] + [(0, trim.MOVED_OFFSET, 0)]
    volts = model_blocks.run_model(folder / "icarus", folder / "model.params", conversions, "untrimmed")
    untrimmed = volts[:256]
    print(f"model: code 0 at {untrimmed[0]:.6f} V, code 255 at {untrimmed[255]:.6f} V before the trims",
          file=sys.stderr, flush=True)

    # Trim as the tester does, from repeated noisy readings of the procedure's codes
    outputs = {(code, 0): untrimmed[code] for code in CODES}
    outputs[0, trim.MOVED_OFFSET] = volts[256]
    offset_code, ratio_code, readings, _ = tester.trim_part(folder / "tester", outputs, sigma)

    # Convert every code at both trim codes
    trimmed = model_blocks.run_model(folder / "icarus", folder / "model.params",
                                     [(code, offset_code, ratio_code) for code in CODES], "trimmed")
    inl, dnl = model_blocks.linearity(trimmed)
    _, dnl_untrimmed = model_blocks.linearity(untrimmed)

    # Write the curves for the datasheet
    rows = ["code,vout_untrimmed,vout_trimmed,inl_lsb,dnl_lsb"]
    for code in CODES:
        step = "" if dnl[code] is None else f"{dnl[code]:.6f}"
        rows.append(f"{code},{untrimmed[code]:.9f},{trimmed[code]:.9f},{inl[code]:.6f},{step}")
    (folder / "linearity.csv").write_text("\n".join(rows) + "\n")

    vos = params["vos"]
    step_error, smallest, largest = model_blocks.offset_steps(vos)
    print(f"inl_lsb = {model_blocks.worst(inl):.6g}")
    print(f"dnl_lsb = {model_blocks.worst(dnl):.6g}")
    print(f"dnl_untrimmed_lsb = {model_blocks.worst(dnl_untrimmed):.6g}")
    print(f"offset_code = {offset_code}")
    print(f"ratio_code = {ratio_code}")
    print(f"noise_uv = {sigma * 1e6:.6g}")
    print(f"readings_per_code = {readings}")
    print(f"share_ratio = {params['share'][8]:.6g}")
    print(f"q_mv = {params['q'] * 1e3:.6g}")
    print(f"vos0_mv = {vos[16] * 1e3:.6g}")
    print(f"vos_step_mv = {(vos[16 + trim.MOVED_OFFSET] - vos[16]) / trim.MOVED_OFFSET * 1e3:.6g}")
    print(f"offset_step_error = {step_error:.6g}")
    print(f"offset_step_min_mv = {smallest * 1e3:.6g}")
    print(f"offset_step_max_mv = {largest * 1e3:.6g}")
    print(f"offset_weight = {(params['share'][8] + params['cb']) / params['share'][8]:.6g}")
    print(f"gain_db = {model_blocks.decibels(params['gain']):.6g}")
    print(f"r = {params['r']:.6g}")
    print(f"r8 = {params['r8']:.6g}")
    print(f"pedestal_mv = {params['p0'] * 1e3:.6g}")
    print(f"pedestal_slope = {params['p1']:.6g}")
    print(f"pedestal_curvature = {params['p2']:.6g}")
    print(f"vreset = {params['vreset']:.6g}")
    for name, value in others.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    dac.run_bench(main)
