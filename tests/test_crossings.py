import json
import math

import pytest

from quadrant import crossings, spice
from quadrant.crossings import (ROWS, buffer_figures, detector_figures, divider_figures, document, first_guess,
                                held_figures, judge, load, pump_figures, secant, tail_figures, worst)
from quadrant.measure import MeasureError


def test_crossings_leave_the_signoff_corners_alone():
    assert spice.CORNERS["ss"] == {"process": "ss", "vdd": 0.665, "temp": 125, "rscale": 1.2, "cscale": 1.2,
                                   "cwire": 1.5e-16}
    assert spice.CORNERS["ss_cold"]["temp"] == -40 and spice.CORNERS["ss_cold"]["process"] == "ss"
    hot = spice.CORNERS["ff_hot_low"]
    assert (hot["process"], hot["vdd"], hot["temp"]) == ("ff", 0.665, 125)
    assert spice.CORNERS["ss_fast_passives"]["rscale"] == 0.8 and spice.CORNERS["ff_slow_passives"]["cscale"] == 1.2
    assert ".temp -40" in spice.header("ss_cold") and "7nm_SS.pm" in spice.header("ss_cold")
    high = spice.CORNERS["ss_hot_high"]
    assert (high["process"], high["vdd"], high["temp"], high["rscale"], high["cscale"]) == ("ss", 0.735, 125, 1.2, 1.2)
    assert spice.CROSSINGS["ss_hot_high"] is high and ".param vdd=0.735" in spice.header("ss_hot_high")


def test_worst_keeps_sign_in_both_orders():
    assert worst([49.0, 51.5], 50) == 51.5
    assert worst([51.5, 49.0], 50) == 51.5
    assert worst([-3.0, 2.0]) == -3.0
    assert worst([2.0, -3.0]) == -3.0


def test_tail_takes_the_lower_rejection():
    assert tail_figures({"rejection_ac_db": 30.0, "rejection_tran_db": 22.0})["tail_rejection_db"] == 22.0
    assert tail_figures({"rejection_ac_db": 22.0, "rejection_tran_db": 30.0})["tail_rejection_db"] == 22.0
    with pytest.raises(MeasureError):
        tail_figures({"rejection_ac_db": 30.0})
    with pytest.raises(MeasureError):
        tail_figures({"rejection_ac_db": 30.0, "rejection_tran_db": math.nan})


def pump_values(slope=1.0, offset=-0.2, dead=0.0):
    """Charge in fC for a pump of 32 uA at each shift in ps, flat within +-dead ps."""
    values = {"mismatch_020_pct": 0.3, "mismatch_035_pct": -0.1, "mismatch_050_pct": -4.0}
    for name, shift in zip(crossings.PFD_CHARGES, crossings.PFD_SHIFTS):
        live = math.copysign(max(abs(shift) - dead * 1e-12, 0.0), shift)
        values[name] = (offset * 1e-15 + slope * 32e-6 * live) * 1e15
    return values


def test_pump_gain_of_a_clean_pump():
    figures = pump_figures(pump_values())
    assert figures["pump_gain_min"] == pytest.approx(1.0)
    assert figures["pump_mismatch_pct"] == pytest.approx(4.0)


def test_pump_catches_half_gain_swapped_sign_and_dead_zone():
    assert pump_figures(pump_values(slope=0.5))["pump_gain_min"] == pytest.approx(0.5)
    assert pump_figures(pump_values(slope=-1.0))["pump_gain_min"] == pytest.approx(-1.0)
    # flat within 3 ps: nothing changes between -2 and +2 ps
    assert pump_figures(pump_values(dead=3.0))["pump_gain_min"] == pytest.approx(0.0, abs=1e-9)


def test_pump_missing_charge_fails():
    values = pump_values()
    del values["charge_p5_fc"]
    with pytest.raises(MeasureError):
        pump_figures(values)


def divider_values(**changes):
    values = {"fmax_hz": 6e9}
    for ratio, cases in crossings.DIVIDER_CASES.items():
        for case in cases:
            values[f"ratio_{case}"] = float(ratio)
            values[f"div2_ratio_{case}"] = 2.0
    return values | changes


def test_dividers_pick_the_worst_case():
    figures = divider_figures(divider_values(ratio_select_down=11.0, div2_ratio_f3g125_n12=1.0, fmax_hz=4e9))
    assert figures["ratio_n10"] == 11.0
    assert figures["ratio_n12"] == 12.0
    assert figures["div2_ratio"] == 1.0
    assert figures["fmax_ghz"] == pytest.approx(4.0)
    # a slip to 24 at one case wins over a small error at another, in either order
    assert divider_figures(divider_values(ratio_f3g75_n12=12.02, ratio_select_up=24.0))["ratio_n12"] == 24.0
    assert divider_figures(divider_values(ratio_f3g75_n12=24.0, ratio_select_up=12.02))["ratio_n12"] == 24.0


def test_dividers_missing_case_fails():
    values = divider_values()
    del values["ratio_f3g125_n10"]
    with pytest.raises(MeasureError):
        divider_figures(values)


def buffer_values(**changes):
    values = {"duty_i_3750": 50.2, "duty_q_3750": 50.2, "duty_i_3125": 50.1, "duty_q_3125": 50.1,
              "trim_step_max_3750": 0.17, "trim_step_max_3125": 0.14, "trim_reach_3750": 21.7, "trim_reach_3125": 18.1}
    return values | changes


def test_buffers_worst_duty_step_and_reach():
    figures = buffer_figures(buffer_values(duty_q_3125=47.5))
    assert figures["duty_pct"] == 47.5
    assert figures["trim_step_deg"] == pytest.approx(0.17)
    assert figures["trim_range_deg"] == pytest.approx(18.1)
    swapped = buffer_figures(buffer_values(trim_step_max_3750=0.14, trim_step_max_3125=0.34, trim_reach_3750=7.0))
    assert swapped["trim_step_deg"] == pytest.approx(0.34)
    assert swapped["trim_range_deg"] == pytest.approx(7.0)
    with pytest.raises(MeasureError):
        buffer_figures({"duty_i_3750": 50.0})


def test_detector_needs_all_decisions():
    values = {"qpd_gain_mv_per_deg": 8.4, "comp_decisions": 32, "comp_errors": 0}
    assert detector_figures(values) == {"qpd_gain_mv_per_deg": 8.4, "comp_errors": 0}
    with pytest.raises(MeasureError):
        detector_figures(values | {"comp_decisions": 16})
    with pytest.raises(MeasureError):
        detector_figures({"qpd_gain_mv_per_deg": 8.4, "comp_decisions": 32})


def row(figure):
    return next(row for row in ROWS if row.figure == figure)


def test_row_limits_and_garbled_values():
    duty = row("duty_pct")
    assert duty.passes(50.0) and duty.passes(48.0) and not duty.passes(47.9) and not duty.passes(52.1)
    assert not duty.passes(None) and not duty.passes(math.nan) and not duty.passes("50")
    assert row("tail_rejection_db").passes(23.0) and not row("tail_rejection_db").passes(11.5)
    assert row("tail_ring_rejection_db").passes(28.1) and not row("tail_ring_rejection_db").passes(22.9)
    assert row("tail_ring_rejection_db").block == "tail_ring"
    assert row("trim_step_deg").passes(0.25) and not row("trim_step_deg").passes(1.0)
    assert row("comp_errors").passes(0) and not row("comp_errors").passes(1)


def test_failed_run_fails_every_row():
    result = {"block": "outbuf", "corner": "ss_cold", "figures": {"duty_pct": 50.0}, "error": "ngspice failed"}
    judged = judge(result)
    assert len(judged) == 3 and not any(passed for _, _, passed in judged)
    with pytest.raises(MeasureError):
        judge({"block": "outbuf", "figures": {}})


def test_missing_result_file_is_a_failed_run(tmp_path):
    folder = tmp_path / "ff_hot_low"
    folder.mkdir()
    good = {"block": "tail", "corner": "ff_hot_low", "figures": {"tail_rejection_db": 28.0}, "error": None, "cpu_s": 12.0}
    (folder / "tail.json").write_text(json.dumps(good))
    (folder / "pump.json").write_text("{garbled")
    results = load(tmp_path, ["ff_hot_low"], ("tail", "pump", "dividers"))
    assert [result["error"] is None for result in results] == [True, False, False]
    text, failures = document(results)
    assert failures == 2 + 4
    assert "| tail | ff_hot_low | tail_rejection_db | 28 | >= 23 dB | pass |" in text
    assert "make crossings" in text and "| all | 12 |" in text


# HELD MARGIN

GHZ = 1e9


def test_secant_on_a_known_line():
    # 4 GHz/V through 3.60 GHz at 0.30 V reaches 3.75 GHz at 0.3375 V
    voltage, gain = secant((0.30, 3.60 * GHZ), (0.32, 3.68 * GHZ), 3.75 * GHZ)
    assert voltage == pytest.approx(0.3375, abs=1e-12)
    assert gain == pytest.approx(4.0 * GHZ, rel=1e-12)
    assert secant((0.32, 3.68 * GHZ), (0.30, 3.60 * GHZ), 3.75 * GHZ) == pytest.approx((0.3375, 4.0 * GHZ), rel=1e-12)
    # below the first point the step goes down
    assert secant((0.30, 3.60 * GHZ), (0.32, 3.68 * GHZ), 3.52 * GHZ)[0] == pytest.approx(0.28, abs=1e-12)


def test_secant_refuses_a_falling_or_garbled_pair():
    with pytest.raises(MeasureError):
        secant((0.30, 3.68 * GHZ), (0.32, 3.60 * GHZ), 3.75 * GHZ)
    with pytest.raises(MeasureError):
        secant((0.30, 3.60 * GHZ), (0.30, 3.68 * GHZ), 3.75 * GHZ)
    with pytest.raises(MeasureError):
        secant((0.30, 3.60 * GHZ), (0.32, math.nan), 3.75 * GHZ)


def test_first_guess_on_the_tuning_row():
    row = [3.45 * GHZ, 3.60 * GHZ, 3.90 * GHZ]
    assert first_guess(row, 3.75 * GHZ) == pytest.approx(0.425, abs=1e-12)
    assert first_guess(row, 3.50 * GHZ) == pytest.approx(0.25, abs=1e-12)
    assert math.isnan(first_guess(row, 3.95 * GHZ)) and math.isnan(first_guess(row, 3.40 * GHZ))
    for garbled in ([3.90 * GHZ, 3.60 * GHZ, 3.45 * GHZ], [3.45 * GHZ, 3.60 * GHZ], [3.45 * GHZ, math.nan, 3.9 * GHZ]):
        with pytest.raises(MeasureError):
            first_guess(garbled, 3.75 * GHZ)


def measured_case(start, ratio, margin, band=1):
    return {"start": start, "ratio": ratio, "band": band, "vctrl": 0.418, "kvco": 3.64 * GHZ, "icp": 22.1e-6,
            "margin": margin, "bandwidth": 19.5e6}


def held_cases(changes=None):
    """One case at 60 degrees for each direction and ratio, with the changes of some of them."""
    cases = {(start, ratio): measured_case(start, ratio, 60.0) for start in (-40.0, 125.0) for ratio in (10, 12)}
    return [case | (changes or {}).get(key, {}) for key, case in cases.items()]


def test_held_figures_take_the_lowest_case_in_either_order():
    lower, higher = measured_case(-40.0, 12, 54.1, band=1), measured_case(-40.0, 12, 58.0, band=2) | {"vctrl": 0.30}
    for pair in ([lower, higher], [higher, lower]):
        figures = held_figures(held_cases() + pair)
        assert figures["held_pm_deg"] == 54.1
        assert figures["held_pm_deg_m40_3p750"] == 54.1 and figures["held_band_m40_3p750"] == 1
        assert figures["held_vctrl_m40_3p750"] == 0.418
        assert figures["held_kvco_ghz_per_v_m40_3p750"] == pytest.approx(3.64)
        assert figures["held_icp_ua_m40_3p750"] == pytest.approx(22.1)
        assert figures["held_bandwidth_mhz_m40_3p750"] == pytest.approx(19.5)
        assert figures["held_pm_deg_p125_3p125"] == 60.0
    figures = held_figures(held_cases({(125.0, 10): {"margin": 57.0}}))
    assert figures["held_pm_deg"] == 57.0 and figures["held_pm_deg_p125_3p125"] == 57.0
    assert len([name for name in figures if name.startswith("held_pm_deg_")]) == 4


def test_held_case_that_cannot_be_held_fails_the_row():
    unheld = measured_case(125.0, 12, math.nan) | {"kvco": math.nan, "icp": math.nan, "bandwidth": math.nan}
    for cases in (held_cases() + [unheld], [unheld] + held_cases()):
        figures = held_figures(cases)
        assert math.isnan(figures["held_pm_deg"]) and math.isnan(figures["held_pm_deg_p125_3p750"])
        (_, value, passed), = judge({"block": "held_margin", "corner": "ss_hot_high", "figures": figures, "error": None})
        assert not passed


def test_held_figures_missing_or_garbled_case_fails():
    cases = held_cases()
    with pytest.raises(MeasureError):
        held_figures(cases[1:])
    with pytest.raises(MeasureError):
        held_figures(cases[:1] + [{key: value for key, value in cases[1].items() if key != "icp"}] + cases[2:])
    with pytest.raises(MeasureError):
        held_figures(cases[:1] + [cases[1] | {"margin": None}] + cases[2:])


def test_held_row_judged_against_the_specification():
    def judged(figures, error=None):
        return judge({"block": "held_margin", "corner": "ss_hot_high", "figures": figures, "error": error})

    (held_row, value, passed), = judged({"held_pm_deg": 55.2})
    assert held_row.figure == "held_pm_deg" and held_row.limit() == ">= 55 deg" and passed and value == 55.2
    assert not judged({"held_pm_deg": 54.1})[0][2]
    assert not judged({"held_pm_deg_m40_3p750": 60.0})[0][2]
    assert not judged({"held_pm_deg": 60.0}, "MeasureError: no ring edges")[0][2]
    assert "held_margin" in crossings.RUNNERS and "held_margin" in crossings.CELLS and "held_margin" in crossings.DECKS
