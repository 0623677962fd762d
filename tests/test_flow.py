import pytest

from pavett import flow

UNITS = """report section units
 time 1ps
 capacitance 1fF
 resistance 1kohm
 voltage 1v
 current 1mA
 power 1pW
 distance 1um
"""

POWER = """report section power
Annotated 9432 pin activities.
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.22e-04   4.42e-06   6.51e-08   1.26e-04  38.1%
Combinational          3.14e-05   3.26e-05   2.79e-07   6.43e-05  19.4%
Clock                  6.93e-05   7.20e-05   1.63e-08   1.41e-04  42.6%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  2.23e-04   1.09e-04   3.60e-07   3.32e-04 100.0%
                          67.1%      32.8%       0.1%
"""


def session(corner="slow", setup="-529.979", hold="64.074", units=UNITS, power="", constraints=""):
    return ("[WARNING STA-1212] asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz line 13156, timing group from output port.\n"
            f"report corner {corner}\n{units}report section constraints\n{constraints}"
            f"report section slack\nworst slack max {setup}\nworst slack min {hold}\n"
            "report section electrical\nmax slew violations 0\nmax capacitance violations 2\n"
            "report section area\nDesign area 335 um^2 49% utilization.\n"
            f"{power}report end {corner}\n")


ROUTE_LOG = """[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 47.
[INFO DRT-0199]   Number of violations = 18.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 2 pin violations.
Design area 335 um^2 49% utilization.
"""


# SESSION REPORTS
def test_session_in_ps_gives_ns_with_signs_kept():
    figures = flow.session_figures(session(), "slow")
    assert figures["setup_ns"] == pytest.approx(-0.529979)
    assert figures["hold_ns"] == pytest.approx(0.064074)
    assert figures["area_um2"] == 335
    assert figures["electrical"] == 2
    assert "power_w" not in figures


def test_session_in_ns_is_not_scaled():
    units = UNITS.replace("time 1ps", "time 1ns")
    figures = flow.session_figures(session("fast", setup="0.25", hold="-0.012", units=units), "fast")
    assert figures["setup_ns"] == pytest.approx(0.25)
    assert figures["hold_ns"] == pytest.approx(-0.012)


def test_slack_lines_in_either_order():
    text = session().replace("worst slack max -529.979\nworst slack min 64.074",
                             "worst slack min 64.074\nworst slack max -529.979")
    figures = flow.session_figures(text, "slow")
    assert (figures["setup_ns"], figures["hold_ns"]) == pytest.approx((-0.529979, 0.064074))


def test_power_total_in_watts():
    figures = flow.session_figures(session("typical", power=POWER), "typical")
    assert figures["power_w"] == pytest.approx(3.32e-4)
    assert figures["power_warnings"] == []


def test_clock_period_warning_is_carried_with_the_power():
    warning = "[WARNING STA-1452] clock ref_clk vcd period 2500.000 differs from SDC clock period 2.500"
    power = POWER.replace("Group", warning + "\nGroup", 1).replace("3.32e-04 100.0%", "2.51e-01 100.0%")
    figures = flow.session_figures(session("typical", power=power), "typical")
    assert figures["power_w"] == pytest.approx(0.251)
    assert figures["power_warnings"] == [warning]


@pytest.mark.parametrize("text, message", [
    (session(setup="INF"), "no constrained path"),
    (session(setup="-5e30"), "no constrained path"),
    (session(hold="n/a"), "no number"),
    (session().replace("worst slack min 64.074\n", ""), "no max and min"),
    (session().replace("worst slack min 64.074", "worst slack min 64.074 (VIOLATED)"), "unrecognised"),
    (session(units=UNITS.replace(" time 1ps\n", "")), "no time unit"),
    (session(units=UNITS.replace("time 1ps", "time 1fs")), "unknown time unit"),
    (session().replace("report end slow\n", ""), "did not run to its end"),
    (session().replace("report section area\nDesign area 335 um^2 49% utilization.\n", ""), "no area section"),
    (session(constraints="Warning: There are 9 unconstrained endpoints.\n"), "check_setup"),
    (session() + "report error: cannot open ctrl_top.sdc\n", "cannot open"),
    (session(power=POWER.replace("Annotated 9432", "Annotated 0")), "annotated no pin"),
    (session(power=POWER.replace("Total  ", "Totals ")), "unrecognised"),
    (session(power="report section power\nAnnotated 12 pin activities.\n"), "no total"),
    (session(power=POWER.replace("Group", "[WARNING STA-1451] some other warning\nGroup", 1)), "unrecognised"),
])
def test_garbled_or_missing_reports_fail(text, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.session_figures(text, "slow")


def test_report_of_another_corner_fails():
    with pytest.raises(flow.FlowError, match="fast report did not run"):
        flow.session_figures(session("slow"), "fast")


# CORNERS
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_picked_in_both_orders(order):
    figures = {"slow": dict(setup_ns=-0.1, hold_ns=0.3), "fast": dict(setup_ns=0.9, hold_ns=0.02)}
    worst = flow.worst_over_corners({corner: figures[corner] for corner in order})
    assert (worst["setup_ns"], worst["setup_corner"]) == (-0.1, "slow")
    assert (worst["hold_ns"], worst["hold_corner"]) == (0.02, "fast")
    swapped = {"slow": dict(setup_ns=0.9, hold_ns=0.02), "fast": dict(setup_ns=-0.1, hold_ns=0.3)}
    worst = flow.worst_over_corners({corner: swapped[corner] for corner in order})
    assert (worst["setup_corner"], worst["hold_corner"]) == ("fast", "slow")


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst_over_corners({"slow": dict(setup_ns=0.1, hold_ns=0.1)})


# ROUTING
def test_route_counts_last_iteration_and_last_antenna_check():
    assert flow.route_violations(ROUTE_LOG) == dict(drc=3, antenna=2)


@pytest.mark.parametrize("text, message", [
    (ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""), "did not complete"),
    ("[INFO DRT-0198] Complete detail routing.\n[INFO ANT-0002] Found 0 net violations.\n", "no violation count"),
    (ROUTE_LOG.replace("ANT-0002", "ANT-0003"), "no antenna check"),
    ("", "did not complete"),
])
def test_incomplete_route_log_fails(text, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.route_violations(text)


# TOOLS
def test_missing_tool_fails_the_bench(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(flow.shutil, "which", lambda tool: None if tool == "openroad" else f"/bin/{tool}")
    assert flow.main(["--folder", str(tmp_path)]) == 1
    assert "missing tools: openroad" in capsys.readouterr().err
