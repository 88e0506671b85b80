#!/usr/bin/env python3
"""Inistep model against the extracted core at codes 85 and 170"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac  # noqa: E402
import measure  # noqa: E402
import model_blocks  # noqa: E402

# One core run converts both codes and holds the clock after the second. The block parameters come
# from that second conversion, and the transistor outputs from both.
CODES = (85, 170)


def main():
    folder = Path(dac.environment("DIR"))

    # Measure the blocks and convert both codes on the transistors
    params, core, others = model_blocks.block_parameters(folder / "blocks", list(CODES))
    model_blocks.write_params(folder / "model.params", params)

    # Convert both codes in the model at both trim codes 0
    model_blocks.compile_model(folder / "icarus")
    modelled = model_blocks.run_model(folder / "icarus", folder / "model.params", [(code, 0, 0) for code in CODES])

    errors = []
    for code, model_volts, core_volts in zip(CODES, modelled, core["outputs"]):
        error = (model_volts - core_volts) / measure.LSB
        errors.append(error)
        print(f"code{code}_model_v = {model_volts:.6f}")
        print(f"code{code}_core_v = {core_volts:.6f}")
        print(f"code{code}_difference_lsb = {error:.6g}")
    print(f"model_error_lsb = {max(abs(error) for error in errors):.6g}")
    print(f"q_mv = {params['q'] * 1e3:.6g}")
    print(f"share_ratio = {params['share'][8]:.6g}")
    for name, value in others.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    dac.run_bench(main)
