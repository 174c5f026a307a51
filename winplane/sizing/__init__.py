"""Sizing of the MCBS comparator from the paper's gain and GBW equations, calibrated on the kit models."""

# The functions report, decision and headroom take the place of their submodules' names in this
# namespace, so import from those submodules with "from winplane.sizing.report import ...".
from winplane.sizing.area import (CONTACTED_DIFF, DIFF_TO_TAP, FINGER_WIDTHS, FOLDS, GATE_CONTACT, NDIFF_TO_NWELL,
                                  NWELL_AROUND_TAP, NWELL_SPACE, RINGS, ROW_SPACE, TAP_WIDTH, area_table, footprint,
                                  ring_area, ring_width, rows)
from winplane.sizing.calibration import (NODES, OP_PARAMETERS, REQUIRED, Calibration, bench_deck, calibrate,
                                         calibration_deck, decision_figures,
                                         compare_schematic, parse_printed, read_calibration, run_ngspice,
                                         schematic_devices, subcircuit, tile_load, trip_deck)
from winplane.sizing.decision import DECISION_LSB, Decision, decision, decision_time, supply_na
from winplane.sizing.design import (BOLTZMANN, CALIBRATION_CORNERS, CHARGE, CORNERS, CROSSINGS, DESIGN, KELVIN, NFET,
                                    OXIDE_F_PER_UM2, PFET, PORTS, Condition, Design, Device, SizingError, condition,
                                    thermal_voltage)
from winplane.sizing.equations import (GAIN_TARGET_DB, GBW_TARGET_HZ, MODEL_TOLERANCE_DB, OTHER_STATIC_NA,
                                       Prediction, c_out_budget, check_model, db, early_voltage,
                                       early_voltage_for_gain, gain_eq6, gbw_eq7, heaviest_load, kappa, load_ratio,
                                       mirror_ratio, narrowest_ratio, output_capacitance, parallel, predict, slowest,
                                       tail_budget_na, transconductance, unity_frequency, wilson_response)
from winplane.sizing.faults import (BALANCE_A, FAULT_GBW_HZ, FAULT_LENGTHS, TAIL_VARIANTS, falloff, fault_lengths,
                                    tail_fault, tail_fault_choice, tail_variants,
                                    tail_fault_deck, tail_fault_scan, tail_fractions, tail_scan_deck)
from winplane.sizing.headroom import AUTOZERO_MARGIN, Headroom, headroom
from winplane.sizing.hold import (BRIGHT_A, CANCEL_WIDTHS, CLAMP_FLOOR, CORE, CORE_PORTS, DROOP_LIMIT_LSB, HOLD_BENCH,
                                  HOLD_BENCH_WIDTH, MIM_DENSITY, MIM_GROWTH, PASSIVES, PIXEL_LOW, PLANE_PERIODS,
                                  RETENTION_DV, STORED_DROP, SWITCH_PORTS, UPPER_C5_RATIO, WRITE_LENGTHS, Core, Droop,
                                  HoldRun, c5_misses, cancel_choice, cancel_current, cancel_line, cancel_width,
                                  channels, clamp_bends, clamp_misses, compare_core, compare_tile, core_parts,
                                  droop_lsb, droop_ok, droops, hold_deck, hold_keys, hold_report,
                                  junction_coefficients, junction_current, levels, lever_report, lowest_c5,
                                  mim_capacitance, mim_side, n_plus, p_plus, parameter_value, photodiode_choice,
                                  read_hold, replica_residual, run_hold, run_holds, share, slow_hot, square_side,
                                  storage_needed, switch_parts, tile_parts, v5_junctions, worst_droop, worst_net,
                                  write_choice, write_length, write_off)
from winplane.sizing.noise import (NOISE_LIMIT_LSB, SWITCH_STEP_50FF_MV, Noise, autozero_noise, decision_noise,
                                   flicker_drift, injection_step, noise_ok, noise_terms, sampling_noise, smallest_c5,
                                   split_density, total_noise)
from winplane.sizing.report import (COMPARATOR_BUDGET_UM2, SWEEP, area_report, c_out_mean, specification_max, hand_sizing, report,
                                    sweep, tail_report)
from winplane.sizing.search import (AREA_LEVERS, HOLD_PF, SEARCH_CONDITIONS, WINDOW_OFFSETS, Choice, Figures,
                                    Search, Trial, choice_of, fitted_offset, lever_report, misses, neighbours, rules,
                                    trade_report, worst)
from winplane.sizing.mismatch import (REFERRAL_LIMIT, RESTORING_STAGE, SIMULATED_OFFSET_MV, SIMULATED_RUN, Contribution,
                                      contribution_table, contributions, largest, offset_sigma, offset_table,
                                      referral_factors, simulated_sigma_mv)
