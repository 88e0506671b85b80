#!/usr/bin/env python3
"""Inistep model against the extracted core at codes that the model was not fitted on"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac  # noqa: E402
import measure  # noqa: E402
import model_blocks  # noqa: E402

# Codes judged at both trim codes 0: the specification's two, either side of the major carry, and full scale
CODES = (85, 170, 127, 128, 255)
# One trimmed pair, (code, offset code, ratio code), for the offset step and the ratio switches
TRIMMED = (170, 8, 5)
# Code whose conversion, held last at both trim codes 0, gives every core-run parameter; it is not judged
FIT_CODE = 213


def main():
    folder = Path(dac.environment("DIR"))
    judged = [(code, 0, 0) for code in CODES] + [TRIMMED]
    conversions = judged + [(FIT_CODE, 0, 0)]

    # Measure the blocks and convert every code on the transistors in one run
    codes, offsets, ratios = (list(column) for column in zip(*conversions))
    params, core, others = model_blocks.block_parameters(folder / "blocks", codes, offsets, ratios)
    model_blocks.write_params(folder / "model.params", params)

    # The same conversions in the model, after the same power-up and in the same order
    model_blocks.compile_model(folder / "icarus")
    modelled = model_blocks.run_model(folder / "icarus", folder / "model.params", conversions)

    errors = {}
    for (code, offset, ratio), model_volts, core_volts in zip(judged, modelled, core["outputs"]):
        name = f"code{code}" if (offset, ratio) == (0, 0) else f"trimmed{code}"
        errors[name] = (model_volts - core_volts) / measure.LSB
        print(f"{name}_model_v = {model_volts:.6f}")
        print(f"{name}_core_v = {core_volts:.6f}")
        print(f"{name}_difference_lsb = {errors[name]:.6g}")
    print(f"model_error_lsb = {max(abs(errors[f'code{code}']) for code in CODES):.6g}")
    print(f"trimmed_error_lsb = {abs(errors[f'trimmed{TRIMMED[0]}']):.6g}")
    # The step across the major carry, model less transistors
    print(f"carry_step_difference_lsb = {errors['code128'] - errors['code127']:.6g}")
    print(f"fit_code = {FIT_CODE}")
    print(f"q_mv = {params['q'] * 1e3:.6g}")
    print(f"share_ratio = {params['share'][8]:.6g}")
    print(f"offset_weight = {(params['share'][8] + params['cb']) / params['share'][8]:.6g}")
    for name, value in others.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    dac.run_bench(main)
