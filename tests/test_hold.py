import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from winplane import sizing
from winplane.netlist import netlist
from winplane.sizing import __main__ as command_line
from winplane.sizing.calibration import _library


ROOT = Path(__file__).resolve().parents[1]


# hand figures

def test_droop_by_hand():
    # 1 pA for 2.55 ms on 0.75 pF is 3.4 mV, 2.833 LSB of 1.2 mV; a current into V5 raises it
    assert sizing.droop_lsb(1e-12, 2.55e-3, 0.75e-12) == pytest.approx(3.4e-3 / 1.2e-3, rel=1e-9)
    assert sizing.droop_lsb(-1e-12, 2.55e-3, 0.75e-12) == pytest.approx(-2.8333, rel=1e-4)


def test_droop_just_past_the_limit_both_ways():
    assert sizing.droop_ok(0.25) and sizing.droop_ok(-0.25)
    assert not sizing.droop_ok(0.2501)
    assert not sizing.droop_ok(-0.2501)


def test_droop_of_a_garbled_figure_fails():
    with pytest.raises(sizing.SizingError):
        sizing.droop_lsb(float("nan"), 2.55e-3, 0.75e-12)
    with pytest.raises(sizing.SizingError):
        sizing.droop_lsb(1e-12, 2.55e-3, 0)


def test_storage_need_by_hand():
    # 1 pA x 128 x 10 us x 0.5 / 0.2 V is 3.2 fF; with 0.3 pA and T_c of 20 us, 1.92 fF
    assert sizing.storage_needed(1e-12) == pytest.approx(3.2e-15, rel=1e-9)
    assert sizing.storage_needed(0.3e-12, replace(sizing.DESIGN, tc_us=20)) == pytest.approx(1.92e-15, rel=1e-9)
    with pytest.raises(sizing.SizingError):
        sizing.storage_needed(float("nan"))


def test_mim_side_from_the_density_by_hand():
    # 0.75 pF at 2 fF/um2 is 375 um2, a side of 19.365 um less 0.15 um of growth
    assert sizing.mim_side(0.75e-12) == pytest.approx(math.sqrt(375) - 0.15, rel=1e-9)
    assert sizing.mim_capacitance(19.21, 19.21) == pytest.approx(2e-15 * 19.36 ** 2, rel=1e-9)
    assert sizing.mim_capacitance(sizing.CORE.hold[0], sizing.CORE.hold[1]) == pytest.approx(0.3e-12, rel=6e-3)
    with pytest.raises(sizing.SizingError):
        sizing.mim_side(0)


def test_junction_coefficients_and_square_side_by_hand():
    # 1.1 fF/um2 and 0.036 fF/um: a 40 um square is 1760 + 5.76 fF
    per_area, per_perimeter = 1.1e-15, 0.036e-15
    junctions = [(area, perimeter, per_area * area + per_perimeter * perimeter) for area, perimeter in
                 ((1000.0, 126.5), (2500.0, 200.0))]
    assert sizing.junction_coefficients(*junctions) == pytest.approx((per_area, per_perimeter), rel=1e-9)
    assert sizing.square_side(per_area, per_perimeter, 1765.76e-15) == pytest.approx(40.0, rel=1e-9)
    with pytest.raises(sizing.SizingError):
        sizing.junction_coefficients(junctions[0], junctions[0])
    with pytest.raises(sizing.SizingError):
        sizing.junction_coefficients((1000.0, 126.5, -1e-12), junctions[1])


def test_levels_by_hand():
    # at 1.62 V: V_az 0.63 V, 5 / 5.3 of each pixel step reaches V5, 256 LSB of 1.2 mV
    low, vaz, bottom = sizing.levels(1.62)
    assert vaz == pytest.approx(0.63)
    assert low == pytest.approx(0.63 - 0.48 * 5 / 5.3)
    assert bottom == pytest.approx(0.63 - 0.3072 * 5.3 / 5)
    with pytest.raises(sizing.SizingError):
        sizing.levels(1.62, lsb=3e-3)


def test_n_plus_on_v5_by_hand():
    # apart: four drains of 0.1218 um2 and 1.42 um, the switch's two outer sources and the dummy's two sides
    assert sizing.n_plus(replace(sizing.CORE, paired_selects=False)) == pytest.approx(
        (4 * 0.1218 + 0.58 + 0.58, 4 * 1.42 + 5.16 + 5.16))
    # the schematic: selects in pairs at ad=0.0609 pd=0.71 each, the switch apart from its dummy
    assert sizing.n_plus() == pytest.approx((4 * 0.0609 + 0.58 + 0.58, 4 * 0.71 + 5.16 + 5.16))
    # paired and shared: two drains and three diffusions of the 1 um fingers
    assert sizing.n_plus(replace(sizing.CORE, switch_shares_dummy=True)) == pytest.approx(
        (2 * 0.1218 + 3 * 0.29, 2 * 1.42 + 3 * 2.58))


def test_p_plus_of_mpc_by_hand():
    # two diffusions of 0.29 W and 2 (W + 0.29)
    assert sizing.p_plus(4.1) == pytest.approx((2 * 1.189, 2 * 8.78))


def _calibration(window, autozero_v=1e-7):
    """A calibration at 1.62 V and 85 C whose input window is given and whose other noise is negligible."""
    corner = sizing.Condition("hot", "ss", 1.62, 85)
    base = {"id": 40e-9, "gm": 1e-6, "gds": 1e-8, "gmbs": 1e-7, "vgs": 0.5, "vds": 0.5, "vdsat": 0.05,
            "vth": 0.5, "cgg": 30e-15}
    devices = {device.name: dict(base) for device in sizing.DESIGN.devices}
    nodes = {node: 0.5 for node in sizing.NODES}
    # window low is X + vdsat - |V_GS| of the RAMP device
    devices["MR"]["vgs"] = -(0.5 + 0.05 - (sizing.DESIGN.vaz(1.62) - window))
    density = {10.0: 2e-12, 100.0: 1.1e-12, 1000.0: 1e-12}
    return sizing.Calibration(corner, devices, nodes, 5000, 1e3, 4e6, 0.69, 1.3, 1.45, density, {}, autozero_v, {})


def test_lowest_c5_is_the_sampling_bound_by_hand():
    # kT C_d / (C_5 (C_d + C_5)) at 85 C is 0.212 mV at C_5 = 0.1 pF on 1 pF; with a limit of exactly that
    # and the other terms negligible, the bound is 0.1 pF
    limit = math.sqrt(sizing.BOLTZMANN * (85 + sizing.KELVIN) * 1e-12 / (0.1e-12 * 1.1e-12))
    assert limit == pytest.approx(0.212e-3, rel=2e-3)
    window = limit / sizing.NOISE_LIMIT_LSB * 2 ** sizing.DESIGN.bits
    assert sizing.lowest_c5(_calibration(window), 1e-12) == pytest.approx(0.1e-12, rel=1e-3)
    # a larger autozero sample raises the bound
    assert sizing.lowest_c5(_calibration(window, autozero_v=50e-6), 1e-12) > 0.1e-12


def test_lowest_c5_without_an_autozero_figure_fails():
    with pytest.raises(sizing.SizingError):
        sizing.lowest_c5(_calibration(0.3, autozero_v=0.0), 1e-12)


def test_c5_just_past_each_bound():
    assert sizing.c5_misses(0.75e-12, 0.5e-12, 2.5e-12) == []
    assert sizing.c5_misses(0.7501e-12, 0.5e-12, 2.5e-12) == ["above 0.3 C_d"]
    assert sizing.c5_misses(0.4999e-12, 0.5e-12, 2.5e-12) == ["below the noise bound"]
    assert sizing.c5_misses(0.75e-12, None, 2.5e-12) == ["no C_5 up to 0.3 C_d keeps the noise"]
    with pytest.raises(sizing.SizingError):
        sizing.c5_misses(0.75e-12, 0.5e-12, 0)


def test_clamp_just_past_each_limit():
    assert sizing.clamp_misses(0.05) == [] and sizing.clamp_misses(0.1499) == []
    assert sizing.clamp_misses(0.0499) == ["under 0.05 V"]
    assert sizing.clamp_misses(0.15) == ["at or above 0.15 V"]


def test_cancel_width_by_hand_in_both_orders():
    # 2 and 3 pA against 0.5 pA + 1 pA per um: W = 2 leaves 0.5 pA either way
    points = [(2e-12, 0.5e-12, 1e-12), (3e-12, 0.5e-12, 1e-12)]
    for ordered in (points, points[::-1]):
        width, residual = sizing.cancel_width(ordered)
        assert width == pytest.approx(2.0) and residual == pytest.approx(0.5e-12)
    # one point cancels exactly
    assert sizing.cancel_width([(1.8e-12, 0.1e-12, 1.3e-12)]) == pytest.approx((1.7 / 1.3, 0), abs=1e-24)
    # a steeper point pulls the width to where the two residuals are equal and opposite
    points = [(2e-12, 0.0, 1e-12), (2e-12, 0.0, 3e-12)]
    assert sizing.cancel_width(points)[0] == pytest.approx(1.0)
    assert sizing.cancel_width(points[::-1])[0] == pytest.approx(1.0)


def test_cancel_width_just_past_the_limits_fails():
    # an intercept just over the n+ current leaves no width above zero
    assert sizing.cancel_width([(1e-12, 0.999e-12, 1e-12)])[0] == pytest.approx(1e-3)
    with pytest.raises(sizing.SizingError, match="over the n\\+"):
        sizing.cancel_width([(1e-12, 1.001e-12, 1e-12)])
    for broken in ([], [(2e-12, 0.0, 0.0)], [(float("nan"), 0.0, 1e-12)], [(-1e-12, 0.0, 1e-12)],
                   [(2e-12, float("nan"), 1e-12)], [(2e-12, 0.0, float("inf"))]):
        with pytest.raises(sizing.SizingError):
            sizing.cancel_width(broken)


def _run(name, **values):
    return sizing.HoldRun(sizing.condition(name), 1.3, values)


def test_cancel_line_by_hand():
    # 1.3 pA at W = 1 and 4.8 pA at W = 8: 0.8 pA + 0.5 pA per um
    run = _run("ss_1v62", pw0_lo=1.3e-12, pw1_lo=4.8e-12)
    assert sizing.cancel_line(run) == pytest.approx((0.8e-12, 0.5e-12))
    assert sizing.cancel_current(run, 4.1) == pytest.approx(2.85e-12)
    with pytest.raises(sizing.SizingError, match="pw0_hi"):
        sizing.cancel_line(run, "hi")


def test_cancel_choice_needs_an_ss_85c_condition():
    runs = [_run("tt"), _run("ff_1v62_hot")]
    assert sizing.slow_hot(runs) == []
    with pytest.raises(sizing.SizingError, match="ss 85 C"):
        sizing.cancel_choice(runs)


def test_parameter_value_reads_the_symbols_formulas():
    names = {"w": 4.1, "l": 0.15, "nf": 1}
    assert sizing.parameter_value("'int((nf+1)/2) * W/nf * 0.29'", names) == pytest.approx(1.189)
    assert sizing.parameter_value("'2*int((nf+2)/2) * (W/nf + 0.29)'", names) == pytest.approx(8.78)
    # the switch's two fingers: both outer sources on V5
    names = {"w": 2, "l": 0.15, "nf": 2}
    assert sizing.parameter_value("'int((nf+2)/2) * W/nf * 0.29'", names) == pytest.approx(0.58)
    assert sizing.parameter_value("0.0609") == pytest.approx(0.0609)
    for garbled in ("'int(W, 2)'", "'W ** 2'", "'sqrt(W)'", "abc", "'0.29 /'", "'1/0'", "2.4u"):
        with pytest.raises(sizing.SizingError):
            sizing.parameter_value(garbled, names)
    # W without the device's own W
    with pytest.raises(sizing.SizingError):
        sizing.parameter_value("'W * 0.29'")


def test_write_length_takes_the_least_worst_in_both_orders():
    currents = {0.15: [0.3e-12, 9.8e-12], 2: [1.3e-12, 3.5e-12], 1: [1.7e-12, 3.6e-12]}
    assert sizing.write_length(currents) == (2, 3.5e-12)
    assert sizing.write_length(dict(reversed(list(currents.items())))) == (2, 3.5e-12)
    for broken in ({}, {0.15: []}, {0.15: [float("nan")]}, {0.15: [-1e-12]}):
        with pytest.raises(sizing.SizingError):
            sizing.write_length(broken)


def test_worst_net_and_replica_in_both_orders():
    # 1 pA fixed, the selects may add 0.5 pA and the switch take 3 pA: -2 pA at worst
    assert sizing.worst_net(1.0, [0.5, -3.0]) == pytest.approx(-2.0)
    assert sizing.worst_net(1.0, [-3.0, 0.5]) == pytest.approx(-2.0)
    assert sizing.worst_net(1.0, [0.5, -0.2]) == pytest.approx(1.5)
    assert sizing.worst_net(1.0, []) == 1.0
    # a replica with both flowing is 3 pA off when the switch does not
    assert sizing.replica_residual([0.5, -3.0]) == pytest.approx(3.0)
    assert sizing.replica_residual([-3.0, 0.5]) == pytest.approx(3.0)


def _droop(current, condition="a"):
    return sizing.Droop(condition, 0.3, current, 0.0, 0.0, 0.0, 0.75e-12, 2.55e-3)


def test_worst_droop_in_both_orders():
    small, large = _droop(0.01e-12, "a"), _droop(-0.05e-12, "b")
    assert sizing.worst_droop([small, large]).condition == "b"
    assert sizing.worst_droop([large, small]).condition == "b"
    with pytest.raises(sizing.SizingError):
        sizing.worst_droop([])


def test_passives_cover_every_condition():
    assert set(sizing.PASSIVES) == {item.name for item in sizing.CORNERS + sizing.CROSSINGS}
    with pytest.raises(sizing.SizingError):
        sizing.hold_deck(sizing.Condition("nokit", "tt", 1.8, 27), 1.5)


# reading runs

def test_a_deck_printout_without_a_figure_fails():
    values = {key: 1e-12 for key in sizing.hold_keys()}
    corner = sizing.condition("ss_1v62")
    assert sizing.read_hold(corner, 1.3, values)["bend_low"] == 1e-12
    text = "\n".join(f"{key} = {value:e}" for key, value in values.items() if key != "bend_low")
    with pytest.raises(sizing.SizingError, match="bend_low"):
        sizing.read_hold(corner, 1.3, sizing.parse_printed(text))
    with pytest.raises(sizing.SizingError, match="cdm_f"):
        sizing.read_hold(corner, 1.3, dict(values, cdm_f=float("nan")))


def test_wrong_kit_section_fails(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    with pytest.raises(sizing.SizingError):
        sizing.run_ngspice(sizing.hold_deck(sizing.Condition("tt", "nokit", 1.8, 27), 1.5), tmp_path, "nokit")


# the netlists

CORE_NETLIST = """\
** sch_path: mcbs_core.sch
.subckt mcbs_core RAMP BITX S0 S1 S2 S3 AZ RWL BL VBP VBPC VBN PD0 PD1 PD2 PD3 COMP VDD VSS
*.iopin RAMP
x1 RAMP V5 COMP WRITE VBP VBPC VBN VDD VSS mcbs_comparator
x2 COMP V5 AZ AZB VSS wp_switch_n
XMAZP AZB AZ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XMAZN AZB AZ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XMS0 V5 S0 PD0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as='int((nf+2)/2) * W/nf * 0.29' pd=0.71
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS1 V5 S1 PD1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 mult=1 m=1
XMS2 V5 S2 PD2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 mult=1 m=1
XMS3 V5 S3 PD3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 mult=1 m=1
XMCL0 VDD VBN PD0 VSS sky130_fd_pr__nfet_01v8 L=1 W=2.4 nf=1 mult=1 m=1
XMCL1 VDD VBN PD1 VSS sky130_fd_pr__nfet_01v8 L=1 W=2.4 nf=1 mult=1 m=1
XMCL2 VDD VBN PD2 VSS sky130_fd_pr__nfet_01v8 L=1 W=2.4 nf=1 mult=1 m=1
XMCL3 VDD VBN PD3 VSS sky130_fd_pr__nfet_01v8 L=1 W=2.4 nf=1 mult=1 m=1
XXC5 V5 VSS sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1
XMPC V5 V5 V5 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4.1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as=1.189
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps=8.78 mult=1 m=1
XM1 BITX WRITE ST VSS sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 mult=1 m=1
XM2 BL ST RWL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XXST ST VSS sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 MF=1 m=1
XMBS COMP AZ BAL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XMBN BAL VBN VSS VSS sky130_fd_pr__nfet_01v8 L=12 W=0.42 nf=1 mult=1 m=1
.ends
"""

SWITCH_NETLIST = """\
.subckt wp_switch_n A B CK CKB VSS
XMS A CK B VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 mult=1 m=1
XMD B CKB B VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
.ends
"""

TILE_NETLIST = """\
.subckt mcbs_tile RAMP BITX S0 S1 S2 S3 AZ RWL BL VBP VBPC VBN PD0 PD1 PD2 PD3 COMP VDD VSS
x1 RAMP BITX S0 S1 S2 S3 AZ RWL BL VBP VBPC VBN PD0 PD1 PD2 PD3 COMP VDD VSS mcbs_core
XD0 VSS PD0 sky130_fd_pr__diode_pw2nd_05v5 area=4542 perim=269.6
XD1 VSS PD1 sky130_fd_pr__diode_pw2nd_05v5 area=4542 perim=269.6
XD2 VSS PD2 sky130_fd_pr__diode_pw2nd_05v5 area=4542 perim=269.6
XD3 VSS PD3 sky130_fd_pr__diode_pw2nd_05v5 area=4542 perim=269.6
.ends
"""


def test_core_netlist_matches():
    assert sizing.compare_core(CORE_NETLIST) == []
    assert sizing.compare_core(CORE_NETLIST + SWITCH_NETLIST) == []


def test_core_netlist_with_wrong_sizes_nets_or_extras_is_caught():
    wrong = CORE_NETLIST.replace("XMCL2 VDD VBN PD2 VSS sky130_fd_pr__nfet_01v8 L=1 W=2.4",
                                 "XMCL2 VDD VBN PD2 VSS sky130_fd_pr__nfet_01v8 L=1 W=2")
    assert sizing.compare_core(wrong) == ["MCL2 has w=2, not 2.4"]
    # MPC's diffusions follow its W through the symbol's formulas
    wrong = CORE_NETLIST.replace("L=0.15 W=4.1 nf=1", "L=0.15 W=4 nf=1")
    assert sizing.compare_core(wrong) == ["MPC has w=4, not 4.1", "MPC has ad=1.16, not 1.189",
                                          "MPC has pd=8.58, not 8.78"]
    # a select drain that is not shared
    wrong = CORE_NETLIST.replace("XMS1 V5 S1 PD1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609",
                                 "XMS1 V5 S1 PD1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218")
    assert sizing.compare_core(wrong) == ["MS1 has ad=0.1218, not 0.0609"]
    wrong = CORE_NETLIST.replace("XMPC V5 V5 V5 VDD", "XMPC V5 V5 V5 V5")
    assert sizing.compare_core(wrong) == ["MPC is on V5 V5 V5 V5, not V5 V5 V5 VDD"]
    wrong = CORE_NETLIST.replace("W=2.6 L=2.6 MF=1", "W=2.6 L=2.6 MF=2")
    assert sizing.compare_core(wrong) == ["XST has mf=2, not 1"]
    extra = CORE_NETLIST.replace(".ends", "XDP V5 VDD sky130_fd_pr__diode_pd2nw_05v5 area=0.21 perim=2.0\n.ends")
    assert sizing.compare_core(extra) == ["XDP is not in the sizing"]
    # the autozero sink: a shorter MBN, and MBS onto V5 instead of COMP
    wrong = CORE_NETLIST.replace("XMBN BAL VBN VSS VSS sky130_fd_pr__nfet_01v8 L=12 ",
                                 "XMBN BAL VBN VSS VSS sky130_fd_pr__nfet_01v8 L=11.9 ")
    assert sizing.compare_core(wrong) == ["MBN has l=11.9, not 12"]
    wrong = CORE_NETLIST.replace("XMBS COMP AZ BAL VSS", "XMBS V5 AZ BAL VSS")
    assert sizing.compare_core(wrong) == ["MBS is on V5 AZ BAL VSS, not COMP AZ BAL VSS"]


def test_switch_with_its_dummy_sharing_v5_is_caught():
    shared = SWITCH_NETLIST.replace("ad=0.29 as=0.29 pd=2.58 ps=2.58", "ad=0.145 as=0.29 pd=1.29 ps=2.58")
    assert sizing.compare_core(CORE_NETLIST + shared) == ["wp_switch_n: MD has ad=0.145, not 0.29",
                                                          "wp_switch_n: MD has pd=1.29, not 2.58"]
    # the shared lever's own layout: the switch gives up half a finger's diffusion to the dummy
    core = replace(sizing.CORE, switch_shares_dummy=True)
    shared = shared.replace("as=0.58 pd=2.58 ps=5.16", "as=0.435 pd=2.58 ps=3.87")
    assert sizing.compare_core(CORE_NETLIST + shared, core) == []


def test_core_netlist_with_a_missing_device_is_caught():
    dropped = "\n".join(line for line in CORE_NETLIST.split("\n") if not line.startswith("XXST "))
    assert sizing.compare_core(dropped) == ["XST is missing"]
    dropped = "\n".join(line for line in CORE_NETLIST.split("\n") if not line.startswith("XMBN "))
    assert sizing.compare_core(dropped) == ["MBN is missing"]
    renamed = CORE_NETLIST.replace("XMPC V5 V5 V5 VDD sky130_fd_pr__pfet_01v8",
                                   "XMPC V5 V5 V5 VDD sky130_fd_pr__nfet_01v8")
    assert sizing.compare_core(renamed) == ["MPC is a sky130_fd_pr__nfet_01v8, not a sky130_fd_pr__pfet_01v8"]
    dropped = CORE_NETLIST.replace("ad=0.0609 as=0.1218 pd=0.71 ps=1.42 mult=1 m=1\nXMS3",
                                   "as=0.1218 pd=0.71 ps=1.42 mult=1 m=1\nXMS3")
    assert sizing.compare_core(dropped) == ["MS2 has no ad"]


def test_garbled_core_netlist_fails():
    with pytest.raises(sizing.SizingError):
        sizing.compare_core(CORE_NETLIST.replace("W=12.1 L=12.1", "W=fifteen L=15.62"))
    with pytest.raises(sizing.SizingError):
        sizing.compare_core(CORE_NETLIST.replace(".subckt mcbs_core", ".subckt mcbs_cor"))
    with pytest.raises(sizing.SizingError):
        sizing.compare_core(CORE_NETLIST.replace("XXST ST VSS sky130_fd_pr__cap_mim_m3_1", "XXST W=2"))
    with pytest.raises(sizing.SizingError, match="MPC"):
        sizing.compare_core(CORE_NETLIST.replace("ad='int((nf+1)/2) * W/nf * 0.29'", "ad='int((nf+1)/2) * W/nf *'"))


def test_tile_netlist_matches():
    assert sizing.compare_tile(TILE_NETLIST) == []
    wrong = TILE_NETLIST.replace("XD3 VSS PD3 sky130_fd_pr__diode_pw2nd_05v5 area=4542",
                                 "XD3 VSS PD3 sky130_fd_pr__diode_pw2nd_05v5 area=900")
    assert sizing.compare_tile(wrong) == ["D3 has area=900, not 4542"]
    dropped = "\n".join(line for line in TILE_NETLIST.split("\n") if not line.startswith("XD1 "))
    assert sizing.compare_tile(dropped) == ["D1 is missing"]
    swapped = TILE_NETLIST.replace("PD2 PD3 COMP VDD VSS mcbs_core", "PD3 PD2 COMP VDD VSS mcbs_core")
    assert sizing.compare_tile(swapped) == [
        "x1 is on RAMP BITX S0 S1 S2 S3 AZ RWL BL VBP VBPC VBN PD0 PD1 PD3 PD2 COMP VDD VSS, not "
        "RAMP BITX S0 S1 S2 S3 AZ RWL BL VBP VBPC VBN PD0 PD1 PD2 PD3 COMP VDD VSS"]
    with pytest.raises(sizing.SizingError):
        sizing.compare_tile(TILE_NETLIST.replace("perim=269.6", "perim=abc", 1))
    with pytest.raises(sizing.SizingError):
        sizing.compare_tile(CORE_NETLIST)


def test_committed_schematics_match(tmp_path):
    # netlist raises when xschem or the kit is missing, so nothing here is skipped
    core = netlist(ROOT / "xschem/mcbs_core.sch", tmp_path / "mcbs_core.spice", subckt=True).read_text()
    tile = netlist(ROOT / "xschem/mcbs_tile.sch", tmp_path / "mcbs_tile.spice", subckt=True).read_text()
    assert ".subckt wp_switch_n " in core
    assert sizing.compare_core(core) == []
    assert sizing.compare_core(tile) == []
    assert sizing.compare_tile(tile) == []


def test_generated_by_line_names_the_command(tmp_path, monkeypatch):
    monkeypatch.setattr(command_line, "run_holds",
                        lambda corners, folder, jobs: [(SimpleNamespace(corner=item), item.name) for item in corners])
    monkeypatch.setattr(command_line, "hold_report", lambda pairs: " ".join(name for _, name in pairs))
    monkeypatch.setattr(command_line, "offset_table",
                        lambda calibrations: "offset " + " ".join(item.corner.name for item in calibrations))
    monkeypatch.setattr(command_line, "contribution_table", lambda calibration: "shares " + calibration.corner.name)
    out = tmp_path / "hold.txt"
    assert command_line.main(["--hold", "--keep", str(tmp_path), "--out", str(out)]) == 0
    assert out.read_text().startswith("Generated by python -m winplane.sizing --hold; do not edit.\n\ntt ss_1v62 ")
    assert "\n\noffset tt ss_1v62 ss_1v98 ff_1v62 ff_1v98\n\nshares tt\n" in out.read_text()
    assert command_line.main(["--hold", "--corners", "tt,ss_1v62", "--keep", str(tmp_path), "--out", str(out)]) == 0
    assert out.read_text() == ("Generated by python -m winplane.sizing --hold --corners tt,ss_1v62; do not edit.\n\n"
                               "tt ss_1v62\n\noffset tt ss_1v62\n\nshares tt\n")
    # crossings alone carry no simulated offset, so no table of it
    assert command_line.main(["--hold", "--corners", "ss_1v62_cold", "--keep", str(tmp_path), "--out", str(out)]) == 0
    assert out.read_text().endswith("\n\nss_1v62_cold\n")
    with pytest.raises(SystemExit):
        command_line.main(["--hold", "--sweep"])


# the decks against hand figures and second simulations

COMP_V = 1.3
RUN_CONDITIONS = ("tt", "ss_1v62", "ff_1v62_hot")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("hold")

    def simulate(name):
        corner = sizing.condition(name)
        values = sizing.run_ngspice(sizing.hold_deck(corner, COMP_V), folder, f"hold_{name}")
        return sizing.read_hold(corner, COMP_V, values)

    with ThreadPoolExecutor(len(RUN_CONDITIONS)) as pool:
        return {run.corner.name: run for run in pool.map(simulate, RUN_CONDITIONS)}


def _check_deck(run):
    """Second simulations beside a hold run: the select switch without its drain diffusion, MPC alone on a
    well supply of its own, the clamp and a photodiode at the bright pixel's level, and the storage node
    charged by a current step."""
    core, corner = sizing.CORE, run.corner
    v5_low, _, _ = sizing.levels(corner.vdd)
    one = corner.vdd - sizing.STORED_DROP
    bright = run["bright_v"]
    width, length = core.select
    nfet = "sky130_fd_pr__nfet_01v8"
    lines = [f"* second simulations at {corner.name}", f".lib {_library()} {corner.process}", f".temp {corner.temp}",
             ".option gmin=1e-15", f"VDD VDD 0 {corner.vdd}", f"VV5 V5 0 {v5_low}",
             f"XRN VBN VBN 0 0 {nfet} L=4 W=0.42 nf=1", "IBN VDD VBN 1n",
             # select switch onto the bright level with no drain diffusion
             f"VPB PB 0 {bright}", "Vch V5 ch 0",
             f"Xch ch 0 PB 0 {nfet} L={length} W={width} nf=1 ad=0 pd=0 as={width * 0.29} ps={2 * (width + 0.29)}",
             # MPC on a well supply of its own, its diffusions as the symbol gives them
             f"VW W 0 {corner.vdd}", f"Xpc V5 V5 V5 W sky130_fd_pr__pfet_01v8 L={core.cancel[1]} W={core.cancel[0]} "
             f"nf=1 ad={core.cancel[0] * 0.29} as={core.cancel[0] * 0.29} pd={2 * (core.cancel[0] + 0.29)} "
             f"ps={2 * (core.cancel[0] + 0.29)}",
             # the clamp and a photodiode at the bright level
             f"Vcl cl 0 {bright}", f"Xcl VDD VBN cl 0 {nfet} L={core.clamp[1]} W={core.clamp[0]} nf=1",
             f"Vdk dk 0 {bright}",
             f"Xdk 0 dk sky130_fd_pr__diode_pw2nd_05v5 area={core.photodiode[0]} perim={core.photodiode[1]}",
             # storage node with a stored one
             f"Xstw 0 0 st 0 {nfet} L={core.write[1]} W={core.write[0]} nf=1 as={core.write[0] * 0.29} "
             f"ps={2 * (core.write[0] + 0.29)}",
             f"Xstr VDD st VDD 0 {nfet} L={core.read[1]} W={core.read[0]} nf=1",
             f"Xsts st 0 sky130_fd_pr__cap_mim_m3_1 W={core.storage[0]} L={core.storage[1]}",
             "Ist 0 st pwl(0 0 1u 0 1.001u 0.2n 2u 0.2n 2.001u 0)", f".ic v(st)={one}",
             ".control", "set num_threads=1", "op",
             "let channel_a = i(vch)", "let p_a = -i(vw)", "let clamp_a = i(vcl)", "let diode_a = -i(vdk)",
             "print channel_a p_a clamp_a diode_a", "tran 10n 2.5u",
             "meas tran rise find v(st) at=2.001u", "meas tran start find v(st) at=0.999u", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def checks(runs, tmp_path_factory):
    folder = tmp_path_factory.mktemp("hold_check")
    names = ("tt", "ff_1v62_hot")
    with ThreadPoolExecutor(len(names)) as pool:
        found = pool.map(lambda name: sizing.run_ngspice(_check_deck(runs[name]), folder, f"check_{name}"), names)
        return dict(zip(names, found))


def test_minimum_n_plus_drain_against_the_review(runs):
    # design review D1: a minimum n+ drain leaks 0.285 pA at 85 C, nearly whatever V5 is
    run = runs["ss_1v62"]
    for end in ("lo", "hi"):
        assert run[f"j000_{end}"] / 2 == pytest.approx(0.285e-12, rel=0.2)


def test_p_plus_leakage_against_mpc_alone(runs, checks):
    # MPC on a well supply of its own passes the same current into V5
    run = runs["ff_1v62_hot"]
    assert run["pc_lo"] > 0
    assert checks["ff_1v62_hot"]["p_a"] == pytest.approx(run["pc_lo"], rel=0.01)


def test_mpc_leakage_is_a_line_in_w(runs):
    # the fit through W = 1 and 8 gives the drawn W's own figure, at both ends of V5's range
    for name in ("ss_1v62", "ff_1v62_hot"):
        for end in ("lo", "hi"):
            run = runs[name]
            assert sizing.cancel_current(run, sizing.CORE.cancel[0], end) == pytest.approx(run[f"pc_{end}"], rel=0.005)


def test_chosen_width_cancels_the_n_plus(runs):
    hot = runs["ss_1v62"]
    width, residual = sizing.cancel_choice(list(runs.values()))
    for end in ("lo", "hi"):
        n_current = sizing.junction_current(hot, end=end)
        assert sizing.cancel_current(hot, width, end) == pytest.approx(n_current, rel=0.01)
        assert abs(n_current - sizing.cancel_current(hot, width, end)) <= residual * (1 + 1e-9)
    # the kit's pd2nw diode of the same p+ leaks several times more than MPC
    assert hot["pdiode_lo"] > 3 * hot["pc_lo"]


def test_select_channel_against_a_switch_without_its_drain(runs, checks):
    # at the ff 85 C crossing the channel is far above the few fA a drain-less device keeps
    run = runs["ff_1v62_hot"]
    selects, _ = sizing.channels(run)
    assert selects / 4 > 0.1e-12
    assert selects / 4 == pytest.approx(checks["ff_1v62_hot"]["channel_a"], rel=0.1)


def test_clamp_carries_the_photocurrent_and_the_dark_current(runs, checks):
    # at the bright pixel's level the clamp gives 1 nA and what the junction leaks there
    for name in ("tt", "ff_1v62_hot"):
        found = checks[name]
        assert found["clamp_a"] == pytest.approx(sizing.BRIGHT_A + found["diode_a"], rel=0.01), name
    assert checks["ff_1v62_hot"]["diode_a"] > 0.3e-9


def test_clamp_bend_against_the_hand_estimate(runs):
    # the clamp takes I(0.15 V) e^(-dV/s) from a node that passes 0.15 V at I_ph / C, so the level ends
    # about I(0.15 V) s / I_ph higher, s from the currents at 0.15 V and 0.2 V
    run = runs["tt"]
    slope = 0.05 / math.log(run["q1_lo"] / run["q2_lo"])
    hand = run["q1_lo"] * slope / sizing.BRIGHT_A
    assert run["bend_low"] - sizing.PIXEL_LOW == pytest.approx(hand, rel=0.3)
    low, _ = sizing.clamp_bends(run)
    assert low == pytest.approx((run["bend_low"] - 0.15) * 5 / 5.3 / 1.2e-3)


def test_mim_against_the_density(runs):
    assert runs["tt"]["c5_f"] == pytest.approx(sizing.mim_capacitance(*sizing.CORE.hold), rel=0.01)
    # fast passives: the kit's low capacitance
    assert runs["ff_1v62_hot"]["c5_f"] < 0.92 * runs["tt"]["c5_f"]


def test_photodiode_against_its_reference_junctions(runs):
    run = runs["tt"]
    side, per_area, per_perimeter = sizing.photodiode_choice(run)
    area, perimeter = sizing.CORE.photodiode
    assert run["cdm_f"] == pytest.approx(per_area * area + per_perimeter * perimeter, rel=0.002)
    assert run["cdm_f"] == pytest.approx(5e-12, rel=0.005)
    assert side * side == pytest.approx(area, rel=0.002)
    # a junction's capacitance falls with its reverse bias
    assert run["cdl_f"] > run["cdm_f"] > run["cdt_f"]


def test_storage_node_against_a_current_step(runs, checks):
    # 0.2 nA for 1 us raises the stored one by I t / C_st
    found = checks["tt"]
    assert 0.2e-9 * 1e-6 / (found["rise"] - found["start"]) == pytest.approx(runs["tt"]["st1_f"], rel=0.05)


def test_write_device_off_current_against_the_review(runs):
    # design review 7: 28 fA to 49 fA at L = 0.15 and 1.0 pA to 1.7 pA at L = 1 and 2 at ss and 85 C,
    # 4.5 pA to 9.8 pA at the ff 85 C crossing; a stored one loses charge and a stored zero gains it
    run = runs["ss_1v62"]
    assert 28e-15 * 0.8 < run["wz0_lo"] < 49e-15 * 1.2
    for index in (3, 4):
        for kind in "oz":
            assert 1.0e-12 * 0.8 < abs(run[f"w{kind}{index}_lo"]) < 1.7e-12 * 1.2
    assert runs["ff_1v62_hot"]["wz0_lo"] == pytest.approx(9.8e-12, rel=0.2)
    assert run["wo4_lo"] < 0 < run["wz4_lo"]
    assert sizing.write_off(run) == (abs(run["wo4_lo"]), run["wz4_lo"])


def test_hold_report_of_the_runs(runs):
    pairs = [(_calibration(0.3), run) for run in runs.values()]
    text = sizing.hold_report(pairs)
    assert any(line.startswith("MCL0..MCL3") and " W=2.4 L=1 " in line for line in text.splitlines())
    assert any(line.startswith("MPC ") and " W=4.1 L=0.15 " in line for line in text.splitlines())
    assert "from the schematic's 4.1" in text and "the hold bench with W = 4.1" in text
    droop_rows = [line for line in text.splitlines() if line.startswith("ff_1v62_hot") and "(miss)" in line]
    assert droop_rows
    with pytest.raises(sizing.SizingError, match="tt"):
        sizing.hold_report(pairs[1:])
