import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "acl_model.sv"
KNOWN = ROOT / "tests" / "cases" / "acl_model_known.params"

# Values of acl_model_known.params
REP_GAIN = 1.05
REP_AMB = 0.1
TAU_NS = 100.0
TAU_PRE_NS = 10.0
TAU_AMB_NS = 2.0
TE_COLD_K = 100.0
TE_AMB_EXCESS_K = 2.0
KELVIN = 273.15

BENCH = """`timescale 1ns / 1ps
module bench;
  real ibias_ua = 50.0, vdd_v = 1.2, temp_c = 27.0;
  logic [3:0] trim = 4'd8;
  logic cold = 1'b0, pre = 1'b0, clk_cmp = 1'b0;
  real te_k, gamma_in, idd_ma, rep_ratio;
  logic hi, lo;

  acl_model #(.PARAMS("PARAMS_FILE")) model (.*);

  // one comparator decision, with the flags read a nanosecond after the rising edge
  task automatic decide(input string label);
    clk_cmp = 1'b1;
    #1 $display("%s ratio = %.6f", label, rep_ratio);
    $display("%s hi = %0d", label, hi);
    $display("%s lo = %0d", label, lo);
    #1 clk_cmp = 1'b0;
  endtask

  initial begin
    #1;
BODY
    $finish;
  end
endmodule
"""


# HELPERS

def run_model(tmp_path, body, params=KNOWN):
    bench = tmp_path / "bench.sv"
    bench.write_text(BENCH.replace("PARAMS_FILE", str(params)).replace("BODY", body))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), str(bench), str(MODEL)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    return subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], cwd=tmp_path, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FATAL" not in result.stdout, result.stdout
    values = {}
    for name, value in re.findall(r"^(.+?) = (\S+)$", result.stdout, re.M):
        assert name not in values, f"{name} printed twice"
        values[name] = float(value)
    return values


def trim_share(code):
    return 0.8 + 0.4 * code / 15


def known_lines():
    return KNOWN.read_text().splitlines()


def write_params(tmp_path, lines):
    params = tmp_path / "broken.params"
    params.write_text("\n".join(lines) + "\n")
    return params


# KNOWN ANSWERS

def test_trim_law(tmp_path):
    body = "\n".join(f"""    cold = 1'b1; trim = 4'd{code};
    #(20 * {TAU_NS});
    decide("code {code}");""" for code in (0, 8, 15))
    values = figures(run_model(tmp_path, body))
    for code in (0, 8, 15):
        wanted = REP_GAIN * trim_share(code) / trim_share(8)
        assert values[f"code {code} ratio"] == pytest.approx(wanted, abs=1e-4)
    # 0.829, 1.05 and 1.243 of I_T against the edges at 0.85 and 1.15
    assert (values["code 0 lo"], values["code 0 hi"]) == (1, 0)
    assert (values["code 8 lo"], values["code 8 hi"]) == (0, 0)
    assert (values["code 15 lo"], values["code 15 hi"]) == (0, 1)


def test_ambient_ratio_ignores_the_trim(tmp_path):
    body = """    trim = 4'd0;
    #(20 * TAU);
    decide("code 0");
    trim = 4'd15;
    #(20 * TAU);
    decide("code 15");""".replace("TAU", str(TAU_NS))
    values = figures(run_model(tmp_path, body))
    assert values["code 0 ratio"] == pytest.approx(REP_AMB, abs=1e-4)
    assert values["code 15 ratio"] == pytest.approx(REP_AMB, abs=1e-4)
    assert (values["code 15 lo"], values["code 15 hi"]) == (1, 0)


def test_supply_current_of_each_state(tmp_path):
    # The known file gives the ambient current a trimmed part and a slope of 0.3 /V, and the cold one none.
    body = """    trim = 4'd0;
    #1 $display("ambient code 0 idd = %.6f", idd_ma);
    trim = 4'd15;
    #1 $display("ambient code 15 idd = %.6f", idd_ma);
    trim = 4'd8; vdd_v = 1.32;
    #1 $display("ambient code 8 high idd = %.6f", idd_ma);
    cold = 1'b1;
    #1 $display("cold code 8 high idd = %.6f", idd_ma);"""
    values = figures(run_model(tmp_path, body))
    assert values["ambient code 0 idd"] == pytest.approx(2 + 0.5 * (0.8 / trim_share(8) - 1), abs=1e-5)
    assert values["ambient code 15 idd"] == pytest.approx(2 + 0.5 * (1.2 / trim_share(8) - 1), abs=1e-5)
    assert values["ambient code 8 high idd"] == pytest.approx(2 * (1 + 0.3 * 0.12), abs=1e-5)
    assert values["cold code 8 high idd"] == pytest.approx(1 + 8, abs=1e-5)


@pytest.mark.parametrize("temperature", [0.0, 70.0])
def test_te_follows_absolute_temperature(tmp_path, temperature):
    body = f"""    temp_c = {temperature};
    cold = 1'b1;
    #1 $display("cold te = %.4f", te_k);
    cold = 1'b0;
    #1 $display("ambient te = %.4f", te_k);"""
    values = figures(run_model(tmp_path, body))
    thermal = (temperature + KELVIN) / (27 + KELVIN)
    assert values["cold te"] == pytest.approx(TE_COLD_K * thermal, abs=1e-3)
    assert values["ambient te"] == pytest.approx(temperature + KELVIN + TE_AMB_EXCESS_K * thermal, abs=1e-3)


def test_flags_change_only_on_the_rising_clk_cmp(tmp_path):
    body = f"""    cold = 1'b1; trim = 4'd15;
    #(20 * {TAU_NS});
    $display("high before the edge hi = %0d", hi);
    $display("high before the edge lo = %0d", lo);
    decide("high");
    trim = 4'd0;
    #(20 * {TAU_NS});
    $display("low before the edge hi = %0d", hi);
    $display("low before the edge lo = %0d", lo);
    clk_cmp = 1'b1;
    #1 clk_cmp = 1'b0;
    #1 $display("low after a falling edge hi = %0d", hi);
    $display("low after a falling edge lo = %0d", lo);"""
    values = figures(run_model(tmp_path, body))
    assert (values["high before the edge hi"], values["high before the edge lo"]) == (0, 0)
    assert (values["high hi"], values["high lo"]) == (1, 0)
    assert (values["low before the edge hi"], values["low before the edge lo"]) == (1, 0)
    assert (values["low after a falling edge hi"], values["low after a falling edge lo"]) == (0, 1)


def test_no_bench_current_holds_lo(tmp_path):
    body = f"""    ibias_ua = 0.0; cold = 1'b1; trim = 4'd0;
    #(20 * {TAU_NS});
    decide("cold");
    cold = 1'b0;
    #(20 * {TAU_NS});
    decide("ambient");"""
    values = figures(run_model(tmp_path, body))
    for state in ("cold", "ambient"):
        assert (values[f"{state} hi"], values[f"{state} lo"]) == (0, 1)


def test_settling_with_and_without_pre(tmp_path):
    # Each case starts from the settled ambient state and ends with a decision.
    body = f"""    cold = 1'b1;
    #({TAU_NS});
    decide("no pre");
    cold = 1'b0;
    #(30 * {TAU_NS});
    cold = 1'b1; pre = 1'b1;
    #({3 * TAU_PRE_NS});
    decide("pre held");
    pre = 1'b0; cold = 1'b0;
    #(30 * {TAU_NS});
    cold = 1'b1; pre = 1'b1;
    #({2 * TAU_PRE_NS});
    pre = 1'b0;
    #({TAU_NS / 2});
    decide("pre then none");"""
    values = figures(run_model(tmp_path, body))
    step = REP_GAIN - REP_AMB
    assert values["no pre ratio"] == pytest.approx(REP_GAIN - step * math.exp(-1), abs=1e-4)
    assert values["pre held ratio"] == pytest.approx(REP_GAIN - step * math.exp(-3), abs=1e-4)
    assert values["pre then none ratio"] == pytest.approx(REP_GAIN - step * math.exp(-2.5), abs=1e-4)


def test_ambient_falls_with_its_own_time_constant(tmp_path):
    body = f"""    cold = 1'b1;
    #(20 * {TAU_NS});
    cold = 1'b0;
    #({TAU_AMB_NS});
    decide("ambient");"""
    values = figures(run_model(tmp_path, body))
    step = REP_GAIN - REP_AMB
    assert values["ambient ratio"] == pytest.approx(REP_AMB + step * math.exp(-1), abs=1e-4)


def test_unknown_levels_before_reset(tmp_path):
    # A sequencer drives cold and pre unknown until its reset.
    body = f"""    cold = 1'bx; pre = 1'bx;
    #1 cold = 1'b1; pre = 1'b0;
    #(20 * {TAU_NS});
    decide("after reset");"""
    values = figures(run_model(tmp_path, body))
    assert values["after reset ratio"] == pytest.approx(REP_GAIN, abs=1e-4)
    assert (values["after reset hi"], values["after reset lo"]) == (0, 0)


# PARAMETER FILES THAT MUST STOP THE RUN

def expect_fatal(result, message):
    assert result.returncode != 0, result.stdout
    assert "FATAL" in result.stdout, result.stdout + result.stderr
    assert message in result.stdout, result.stdout


def test_missing_file_stops(tmp_path):
    expect_fatal(run_model(tmp_path, "", tmp_path / "absent.params"), "cannot open")


def test_missing_parameter_stops(tmp_path):
    lines = [line for line in known_lines() if not line.startswith("tau_pre_ns ")]
    expect_fatal(run_model(tmp_path, "", write_params(tmp_path, lines)), "lacks 1 of the 26 parameters")


def test_repeated_parameter_stops(tmp_path):
    lines = known_lines() + ["rep_gain 1.05"]
    expect_fatal(run_model(tmp_path, "", write_params(tmp_path, lines)), "rep_gain given twice")


def test_unknown_parameter_stops(tmp_path):
    lines = known_lines() + ["rep_offset 0.01"]
    expect_fatal(run_model(tmp_path, "", write_params(tmp_path, lines)), "unknown parameter rep_offset")


@pytest.mark.parametrize("garbled", ["tau_ns one hundred", "tau_ns=100", "tau_ns"])
def test_garbled_line_stops(tmp_path, garbled):
    lines = [garbled if line.startswith("tau_ns ") else line for line in known_lines()]
    expect_fatal(run_model(tmp_path, "", write_params(tmp_path, lines)), f"cannot read '{garbled}'")
