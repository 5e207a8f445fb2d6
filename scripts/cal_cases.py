#!/usr/bin/env python3
"""Writes the model parameter files of the calibration logic's test cases into tests/cases/."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import modelruns  # noqa: E402

DROPS = [0.0, 0.25, 0.7, 1.6]
# Every switch passes CONDUCTANCE_F of charge a volt of on-drop; a code is made weaker by a charge
# lost from each switch's lower node every cycle, or by a switch that barely conducts.
CONDUCTANCE_F = 40e-12
WEAK_F = 0.3e-12
CASES = {
    "cal_margin.params": ("codes alike except code 0, whose switches lose no charge, about 1% more a pulse at 7 V",
                          {0: (CONDUCTANCE_F, 0.0), 1: (CONDUCTANCE_F, 0.08e-12), 2: (CONDUCTANCE_F, 0.08e-12),
                           3: (CONDUCTANCE_F, 0.08e-12)}),
    "cal_tie.params": ("codes 2 and 3 alike and about 3% stronger than codes 1 and 0",
                       {0: (CONDUCTANCE_F, 0.24e-12), 1: (CONDUCTANCE_F, 0.24e-12), 2: (CONDUCTANCE_F, 0.0),
                        3: (CONDUCTANCE_F, 0.0)}),
    "cal_never.params": ("code 0, the reset code, barely conducts and never holds 7 V; code 3 is the strongest",
                         {0: (WEAK_F, 0.0), 1: (CONDUCTANCE_F, 0.24e-12), 2: (CONDUCTANCE_F, 0.24e-12),
                          3: (CONDUCTANCE_F, 0.0)}),
    "cal_fail.params": ("every code barely conducts, so none reaches 7 V",
                        {code: (WEAK_F, 0.0) for code in range(4)}),
}


def case_params(codes):
    params = {"supply_v": 1.8, "clock_frequency_hz": 20e6, "on_time_s": 22e-9, "phase_delay_s": 6e-9,
              "divider_resistance_ohm": 2e6, "midpoint_resistance_ohm": 5e6, "load_capacitance_f": 100e-12,
              "output_parasitic_f": 0.0, "output_capacitor_f": 0.0, "reference_v": 1.2, "comparator_offset_v": 0.0,
              "strobe_delay_s": 10e-9, "calibration_sink_a": 100e-6, "load_a": 100e-6, "rest_out_v": 0.0}
    params.update({f"tap_ratio_{trim}": 0.1714 for trim in range(16)})
    for stage in range(1, 7):
        params[f"node_capacitance_f_{stage}"] = 60e-12 if stage == 1 else 20e-12
        params[f"node_parasitic_f_{stage}"] = 0.2e-12
        params[f"rest_v_{stage}"] = 1.0
    params.update({f"on_v_{index}": drop for index, drop in enumerate(DROPS)})
    for code, (conductance, leak) in codes.items():
        for kind in ("even", "odd", "output"):
            for level in range(3):
                params[f"level_v_{kind}_{level}"] = 2.0 + 3.5 * level
                for index, drop in enumerate(DROPS):
                    params[f"charge_{kind}_hi_{code}_{level}_{index}"] = conductance * drop
                    params[f"charge_{kind}_lo_{code}_{level}_{index}"] = conductance * drop + leak
        for index, drop in enumerate(DROPS):
            params[f"charge_input_hi_{code}_{index}"] = 60e-12 * drop
            params[f"charge_input_lo_{code}_{index}"] = 60e-12 * drop
    return params


def main():
    for name, (about, codes) in CASES.items():
        modelruns.write_parameters(ROOT / "tests" / "cases" / name, case_params(codes),
                                   f"Calibration case: {about}.\n# Written by scripts/cal_cases.py.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
