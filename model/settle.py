"""Settling of the model after a phase step"""

import argparse
import sys

import numpy as np

from dll import ParameterError, load_params
from loop import correction, error_sequence, lock_vctl, settling_time_s


def main():
    parser = argparse.ArgumentParser(description="Print the model's settling from a band and a starting vctl.")
    parser.add_argument("--params", required=True, help="parameter file written by the fit")
    parser.add_argument("--fin", type=float, required=True, help="reference frequency in Hz")
    parser.add_argument("--band", type=int, required=True, help="line band")
    parser.add_argument("--vctl", type=float, required=True, help="starting control voltage in V")
    parser.add_argument("--temp", type=float, default=None, help="temperature in C, the corner's by default")
    parser.add_argument("--cycles", type=int, default=400, help="reference cycles to run")
    arguments = parser.parse_args()
    try:
        params = load_params(arguments.params)
        errors, dll = error_sequence(params, arguments.band, arguments.fin, arguments.vctl,
                                     arguments.cycles, arguments.temp)
        period_s = 1.0 / arguments.fin
        times = period_s * np.arange(len(errors))
        settling_s = settling_time_s(times, errors)
        lock_v = lock_vctl(params, arguments.band, arguments.fin, dll.temp_c)
        if lock_v is None:
            raise ValueError(f"band {arguments.band} has no lock point at {arguments.fin / 1e6:.0f} MHz")
        a = correction(params, arguments.band, arguments.fin, dll.temp_c, lock_v)
    except (ParameterError, ValueError) as problem:
        print(f"settle: {problem}", file=sys.stderr)
        return 1
    print(f"settle: {len(errors)} cycles in band {arguments.band} from {arguments.vctl:.4f} V", file=sys.stderr)
    print(f"model_settling_ns = {settling_s * 1e9:.3f}")
    print(f"model_start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"model_final_error_ps = {np.mean(errors[-10:]) * 1e12:.2f}")
    print(f"model_lock_vctl_v = {lock_v:.4f}")
    print(f"model_correction = {a:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
