#!/usr/bin/env python3
"""Linearity of the Inistep model after both trims"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac  # noqa: E402
import model_blocks  # noqa: E402

# Code converted in the core run: alternating bits give a full step in every cycle
CORE_CODE = 170
# Second offset code of the tester's code-0 reading, for the offset step
MOVED_OFFSET = 8
CODES = range(256)


def main():
    folder = Path(dac.environment("DIR"))

    # Measure the blocks and write the parameters
    params, _, others = model_blocks.block_parameters(folder / "blocks", [CORE_CODE])
    model_blocks.write_params(folder / "model.params", params)
    print(f"model: parameters in {folder / 'model.params'}", file=sys.stderr, flush=True)

    # Convert every code untrimmed, and code 0 once more at the moved offset code
    model_blocks.compile_model(folder / "icarus")
    conversions = [(code, 0, 0) for code in CODES] + [(0, MOVED_OFFSET, 0)]
    volts = model_blocks.run_model(folder / "icarus", folder / "model.params", conversions, "untrimmed")
    untrimmed = volts[:256]
    print(f"model: code 0 at {untrimmed[0]:.6f} V, code 255 at {untrimmed[255]:.6f} V before the trims",
          file=sys.stderr, flush=True)

    # Trim as the tester does, from codes 0, 64 and 128 and the moved code 0
    readings = [(code, 0, untrimmed[code]) for code in (0, 64, 128)] + [(0, MOVED_OFFSET, volts[256])]
    offset_code, ratio_code = model_blocks.run_trim(folder, readings)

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

    print(f"inl_lsb = {model_blocks.worst(inl):.6g}")
    print(f"dnl_lsb = {model_blocks.worst(dnl):.6g}")
    print(f"dnl_untrimmed_lsb = {model_blocks.worst(dnl_untrimmed):.6g}")
    print(f"offset_code = {offset_code}")
    print(f"ratio_code = {ratio_code}")
    print(f"share_ratio = {params['share'][8]:.6g}")
    print(f"q_mv = {params['q'] * 1e3:.6g}")
    print(f"vos0_mv = {params['vos0'] * 1e3:.6g}")
    print(f"vos_step_mv = {params['vos_step'] * 1e3:.6g}")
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
