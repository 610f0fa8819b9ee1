#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import acl_te  # noqa: E402
import model_fit  # noqa: E402
from model_fit import FitFault  # noqa: E402

VDD_LOW, VDD_HIGH = 1.08, 1.32
IBIAS_UA = 50.0

# FIT AND TEST POINTS
# The test code lies between two fit codes, and the test supply between two fit supplies.
FIT_CODES = [0, 4, 8, 12, 15]
END_CODES = [0, 8, 15]  # at the ends of the supply range
SUPPLY_CODES = [0, 8, 15]  # supply current at the fit's supply, and code 8 alone at the ends
TEST_CODE = 10
SPOT_HZ = 1.4e9
Z0 = 50.0
SETTLE_START_NS = 20.0
SETTLE_STOP_NS = 5000.0
SETTLE_PRE_STOP_NS = 1000.0
SETTLE_AMB_STOP_NS = 1000.0
SETTLE_STEP_NS = 10.0  # largest step of the settling without pre, a fiftieth of its time constant
SETTLE_FAST_STEP_NS = 5.0

# One comparator clock pulse, with the sequencer's edges and length, then the supply current's window. After
# the falling edge the supply current dips by a few microamperes and recovers within about 60 ns.
CLOCK_RISE_NS = 2.0
CLOCK_EDGE_NS = 0.2
CLOCK_HIGH_NS = 20.0
SUPPLY_WINDOW_NS = (80.0, 100.0)
SUPPLY_STEP_NS = 5.0

# Replica current over I_T as the window sees it: the replica's drop over 20 units against the ladder's over 23
RATIO = "(v(vdd) - v(rep))/(v(vdd) - v(lad))*23/20"

OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
POINT_FIGURES = ["core_ma", "rep_ratio"]


class BenchFault(Exception):
    pass


# SETTINGS FROM SIGNOFF

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchFault(f"unset: {', '.join(missing)}")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD"):
        try:
            settings[name] = float(settings[name])
        except ValueError:
            raise BenchFault(f"{name} is not a number: {settings[name]!r}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise BenchFault(f"{name} names no file: {settings[name]}")
    if not VDD_LOW - 1e-9 <= settings["SIGNOFF_VDD"] <= VDD_HIGH + 1e-9:
        raise BenchFault(f"the corner's supply {settings['SIGNOFF_VDD']} V lies outside {VDD_LOW} to {VDD_HIGH} V")
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchFault(f"{tool} is not on PATH")
    return settings


def supplies(vdd):
    """The fit's supplies (the corner's and each end of the range) and the test supply, which lies midway
    between the corner's supply and the upper end, or the lower end at the upper corner."""
    fit = sorted({round(vdd, 4), VDD_LOW, VDD_HIGH})
    test = (vdd + VDD_HIGH) / 2 if vdd < VDD_HIGH - 1e-6 else (vdd + VDD_LOW) / 2
    return fit, round(test, 4)


# DECKS
# The analog part of acl_top, as spice/acl_top.spice wires it, with the sequencer left out and its outputs
# cold, pre and clk_cmp driven by the bench. The top ties the RF path's Ls return to vss, and the bench
# puts a zero-volt source there instead, which reads the core current.

RF_PATH = "acl_rf_path"
LS_RETURN = "ls_return"


def subcircuit(path, name):
    """Ports and body lines of the one subcircuit NAME in a SPICE file, continuation lines joined."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchFault(f"{path} cannot be read ({error})")
    joined = re.sub(r"\n\+", " ", text)
    found = re.findall(rf"^\.subckt\s+{name}\b([^\n]*)\n(.*?)^\.ends", joined, re.S | re.M | re.I)
    if len(found) != 1:
        raise BenchFault(f"{path} holds {len(found)} {name} subcircuits, expected one")
    header, body = found[0]
    ports = [field for field in header.split() if "=" not in field]
    lines = [line.split(";")[0].rstrip() for line in body.splitlines() if not line.lstrip().startswith("*")]
    return ports, [line for line in lines if line.split()]


def instance(fields):
    """The nets and the subcircuit of an X line, its parameters left out."""
    if fields[0][0] not in "xX":
        return [], ""
    names = [field for field in fields[1:] if "=" not in field]
    return names[:-1], names[-1] if names else ""


def rf_path_file(root, top_text):
    """The RF-path file that acl_top includes, with $ROOT as the project's root."""
    names = re.findall(r"^\.include\s+(\S+)", top_text, re.M | re.I)
    names = [name.strip("'\"") for name in names if Path(name.strip("'\"")).name == f"{RF_PATH}.spice"]
    if len(names) != 1:
        raise BenchFault(f"spice/acl_top.spice includes {len(names)} {RF_PATH}.spice files, expected one")
    name = names[0].replace("$ROOT", str(root))
    return Path(name) if Path(name).is_absolute() else Path(root) / name


def rf_path(path):
    """The RF path's subcircuit, checked to end Ls at its return port."""
    ports, lines = subcircuit(path, RF_PATH)
    if LS_RETURN not in ports:
        raise BenchFault(f"{path}: {RF_PATH} has no {LS_RETURN} port")
    instances = [instance(line.split()) for line in lines]
    ends = sorted([LS_RETURN, "src"])
    ls = [nets for nets, cell in instances if cell == "acl_inductor" and sorted(nets) == ends]
    users = [line for line in lines if LS_RETURN in line.split()[1:]]
    if len(ls) != 1 or len(users) != 1:
        raise BenchFault(f"{path}: {LS_RETURN} must end Ls (an acl_inductor from src) and nothing else, "
                         f"found {len(users)} elements on it")
    definition = [f".subckt {RF_PATH} {' '.join(ports)}", *lines, f".ends {RF_PATH}"]
    return ports, definition


def analog_top(root=ROOT):
    top = Path(root) / "spice" / "acl_top.spice"
    try:
        top_text = top.read_text()
    except OSError as error:
        raise BenchFault(f"{top} cannot be read ({error})")
    ports, definition = rf_path(rf_path_file(root, top_text))
    _, lines = subcircuit(top, "acl_top")
    body = []
    sequencers = paths = 0
    for line in lines:
        fields = line.split()
        nets, cell = instance(fields)
        if cell == "acl_seq":
            sequencers += 1
            continue
        if cell == RF_PATH:
            paths += 1
            if len(fields) != len(nets) + 2 or len(nets) != len(ports):
                raise BenchFault(f"acl_top connects {len(nets)} nets to {RF_PATH}'s {len(ports)} ports: {line}")
            where = ports.index(LS_RETURN)
            if nets[where] != "vss":
                raise BenchFault(f"acl_top no longer ties Ls's return to vss: {line}")
            nets[where] = "src_sense"
            line = " ".join([fields[0], *nets, cell])
            body.append("Vcore src_sense vss 0")
        body.append(line)
    if sequencers != 1 or paths != 1:
        raise BenchFault(f"acl_top has {sequencers} sequencers and {paths} RF paths, expected one each")
    return definition + [""] + body


def clock_source(pulse):
    if not pulse:
        return "Vclk clk_source 0 0"
    fall = CLOCK_RISE_NS + CLOCK_EDGE_NS + CLOCK_HIGH_NS
    return (f"Vclk clk_source 0 PWL(0 0 {CLOCK_RISE_NS}n 0 {CLOCK_RISE_NS + CLOCK_EDGE_NS:g}n {{vsup}} "
            f"{fall:g}n {{vsup}} {fall + CLOCK_EDGE_NS:g}n 0)")


def deck_head(title, settings, options, pulse=False):
    return [
        title,
        f".include {settings['SIGNOFF_HEADER']}",
        f".include {settings['SIGNOFF_NETLIST']}",
        ".param code=8 vsup={vdd} cold0=1 cold1=1 pre0=0 pre1=0",
        "",
        "* SUPPLIES AND PINS",
        "Vdd vdd 0 {vsup}",
        "Vss vss 0 0",
        "Vib vib 0 {vsup}",
        f"Iibias vib ibias {IBIAS_UA}u",
        "Rib vib ibias 1meg",
        "Vt0 t0 0 {vsup*(floor(code/1)-2*floor(code/2))}",
        "Vt1 t1 0 {vsup*(floor(code/2)-2*floor(code/4))}",
        "Vt2 t2 0 {vsup*(floor(code/4)-2*floor(code/8))}",
        "Vt3 t3 0 {vsup*floor(code/8)}",
        "Rt0 t0 trim0 1k",
        "Rt1 t1 trim1 1k",
        "Rt2 t2 trim2 1k",
        "Rt3 t3 trim3 1k",
        "",
        "* SEQUENCER OUTPUTS",
        f"Vcold cold_source 0 PWL(0 {{cold0*vsup}} {SETTLE_START_NS}n {{cold0*vsup}} "
        f"{SETTLE_START_NS + 0.1}n {{cold1*vsup}})",
        "Rcold cold_source cold 1k",
        f"Vpre pre_source 0 PWL(0 {{pre0*vsup}} {SETTLE_START_NS}n {{pre0*vsup}} "
        f"{SETTLE_START_NS + 0.1}n {{pre1*vsup}})",
        "Rpre pre_source pre 1k",
        clock_source(pulse),
        "Rclk clk_source clk_cmp 1k",
        "",
        "* RF PATH, LOAD AND WINDOW",
        *analog_top(),
        "",
        "* PORT",
        "Rterm rfin 0 50 noisy=0",
        "Iin 0 rfin dc 0 ac 1",
        "",
        *options,
        ".control",
        "set num_threads=1",
    ]


def state_lines(tag, code, vdd, cold):
    state = 1 if cold else 0
    return [
        f"* {tag}",
        f"alterparam code={code}",
        f"alterparam vsup={vdd}",
        f"alterparam cold0={state}",
        f"alterparam cold1={state}",
        "alterparam pre0=0",
        "alterparam pre1=0",
        "reset",
    ]


def point_lines(tag, code, vdd, cold):
    return state_lines(tag, code, vdd, cold) + [
        "op",
        "let core_ma = 1000*i(vcore)",
        f"let rep_ratio = {RATIO}",
        *[f'echo "{tag}_{name} = $&{name}"' for name in POINT_FIGURES],
        f"noise v(rfin) Iin lin 3 {SPOT_HZ - 1e7} {SPOT_HZ + 1e7}",
        "setplot previous",
        f"wrdata {tag}_noise.dat onoise_spectrum",
        f"ac lin 3 {SPOT_HZ - 1e7} {SPOT_HZ + 1e7}",
        "let s11 = 2*v(rfin)/50 - 1",
        f"wrdata {tag}_s11.dat s11",
    ]


def settle_lines(tag, vdd, pre, stop_ns, step_ns, to_ambient=False):
    return [
        f"* {tag}",
        "alterparam code=8",
        f"alterparam vsup={vdd}",
        f"alterparam cold0={1 if to_ambient else 0}",
        f"alterparam cold1={0 if to_ambient else 1}",
        "alterparam pre0=0",
        f"alterparam pre1={1 if pre else 0}",
        "reset",
        "save v(vdd) v(rep) v(lad)",
        f"tran 1n {stop_ns}n 0 {step_ns}n",
        f"let rep_ratio = {RATIO}",
        f"wrdata {tag}.dat rep_ratio",
    ]


def supply_lines(tag, code, vdd, cold):
    return state_lines(tag, code, vdd, cold) + [
        "save i(vdd)",
        f"tran 1n {SUPPLY_WINDOW_NS[1]}n 0 {SUPPLY_STEP_NS}n",
        f"wrdata {tag}_supply.dat i(vdd)",
    ]


# Every operating point here has ended in gmin stepping after a plain Newton attempt that failed, so the
# point decks skip that attempt. KLU breaks .noise, so only the transient decks, which have no noise
# analysis, run on it: the extracted window's ambient settling took 455 s on the default solver at slow_hot
# and 5 s on KLU. The supply deck integrates with gear, because the trapezoidal rule rang by 24 uA from one
# step to the next in the current through Vdd, which feeds the preamplifier capacitors directly.
POINT_OPTIONS = [".options noopiter"]
SETTLE_OPTIONS = [".options klu"]
SUPPLY_OPTIONS = [".options klu method=gear"]


def write_deck(path, title, settings, body, options=(), pulse=False):
    lines = deck_head(title, settings, list(options), pulse) + body + ["quit", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


# SIMULATION

def write_spiceinit(folder, pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise BenchFault(f"missing kit model {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(deck):
    # stdout and stderr go to separate files, as ngspice's notes on stderr can split an echoed line
    log, notes = deck.with_suffix(".log"), deck.with_suffix(".err")
    with open(log, "w") as out, open(notes, "w") as err:
        completed = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out, stderr=err)
    text = log.read_text(errors="replace")
    if completed.returncode != 0:
        raise BenchFault(f"{deck.name}: ngspice exited with {completed.returncode}, see {log} and {notes}")
    for line in (text + "\n" + notes.read_text(errors="replace")).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered or "timestep too small" in lowered:
            raise BenchFault(f"{deck.name}: {line.strip()} (see {log} and {notes})")
    return text


def state_figures(text, folder, tag, source):
    values = model_fit.read_figures(text, [f"{tag}_{name}" for name in POINT_FIGURES], source)
    figures = {name: values[f"{tag}_{name}"] for name in POINT_FIGURES}
    try:
        frequency, temperature = acl_te.available_temperature(
            str(folder / f"{tag}_noise.dat"), str(folder / f"{tag}_s11.dat"), Z0)
        figures["te_k"] = acl_te.temperature_at(frequency, temperature, SPOT_HZ, f"{tag}_noise.dat")
        sparam_frequency, s11 = acl_te.read_sparam(str(folder / f"{tag}_s11.dat"))
    except acl_te.InputFault as fault:
        raise BenchFault(str(fault))
    figures["gamma_in"] = float(abs(s11[len(s11) // 2]))
    if abs(sparam_frequency[len(s11) // 2] - SPOT_HZ) > 1:
        raise BenchFault(f"{tag}_s11.dat has no point at {SPOT_HZ:g} Hz")
    return figures


def read_settling(path):
    try:
        table = acl_te.read_table(str(path), 2)
    except acl_te.InputFault as fault:
        raise BenchFault(str(fault))
    return table[:, 0] * 1e9, table[:, 1]


def read_supply(path):
    """Supply current in mA, the mean over SUPPLY_WINDOW_NS of the current that Vdd delivers."""
    times_ns, current = read_settling(path)
    try:
        idd_ma = model_fit.window_mean(times_ns, -1000 * current, *SUPPLY_WINDOW_NS)
    except FitFault as fault:
        raise BenchFault(f"{path}: {fault}")
    if not idd_ma > 0:
        raise BenchFault(f"{path}: Vdd takes {-idd_ma:.6g} mA in place of delivering it")
    return idd_ma


# MODEL RUN

TESTBENCH = """`timescale 1ns / 1ps

module model_check;
  real ibias_ua = {ibias}, vdd_v = {vdd}, temp_c = {temp};
  logic [3:0] trim = 4'd{code};
  logic cold = 1'b1, pre = 1'b0, clk_cmp = 1'b0;
  real te_k, gamma_in, idd_ma, rep_ratio;
  logic hi, lo;

  acl_model #(.PARAMS("{params}")) model (.*);

  task automatic report(string state);
    repeat (2) begin
      #10 clk_cmp = 1'b1;
      #10 clk_cmp = 1'b0;
    end
    #1;
    $display("%s_te_k = %.9g", state, te_k);
    $display("%s_gamma_in = %.9g", state, gamma_in);
    $display("%s_idd_ma = %.9g", state, idd_ma);
    $display("%s_rep_ratio = %.9g", state, rep_ratio);
    $display("%s_hi = %0d", state, hi);
    $display("%s_lo = %0d", state, lo);
  endtask

  initial begin
    #({settle}) report("cold");
    cold = 1'b0;
    #({settle}) report("ambient");
    $finish;
  end
endmodule
"""

MODEL_FIGURES = ["te_k", "gamma_in", "idd_ma", "rep_ratio", "hi", "lo"]


def run_model(folder, params, code, vdd, temp, settle_ns):
    testbench = folder / "model_check.sv"
    testbench.write_text(TESTBENCH.format(ibias=IBIAS_UA, vdd=vdd, temp=temp, code=code,
                                          params=Path(params).resolve(), settle=settle_ns))
    binary = folder / "model_check.vvp"
    steps = [["iverilog", "-g2012", "-o", str(binary), str(testbench), str(ROOT / "model" / "acl_model.sv")],
             ["vvp", "-n", str(binary)]]
    output = ""
    for command in steps:
        completed = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        output = completed.stdout + completed.stderr
        if completed.returncode != 0 or "FATAL" in output:
            raise BenchFault(f"{command[0]} stopped ({completed.returncode}):\n{output.strip()}")
    names = [f"{state}_{name}" for state in ("cold", "ambient") for name in MODEL_FIGURES]
    values = model_fit.read_figures(output, names, "model run")
    return {state: {name: values[f"{state}_{name}"] for name in MODEL_FIGURES} for state in ("cold", "ambient")}


# BENCH

def main():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, settings["PDK_ROOT"])
    vdd, temp = settings["SIGNOFF_VDD"], settings["SIGNOFF_TEMP"]
    fit_supplies, test_vdd = supplies(vdd)

    # fit runs
    points = [(code, vdd) for code in FIT_CODES]
    points += [(code, supply) for supply in fit_supplies if abs(supply - vdd) > 1e-6 for code in END_CODES]
    tags = [f"fit_c{code}_v{round(supply * 1000)}" for code, supply in points]
    body = []
    for tag, (code, supply) in zip(tags, points):
        body += point_lines(tag, code, supply, cold=True)
    body += point_lines("fit_ambient", 8, vdd, cold=False)
    fit_deck = folder / "model_fit.sp"
    write_deck(fit_deck, "model bench: cold-state points and ambient point for the fit", settings, body,
               POINT_OPTIONS)
    text = run_ngspice(fit_deck)
    settle_deck = folder / "model_settle.sp"
    write_deck(settle_deck, "model bench: gate settling for the fit", settings,
               settle_lines("settle", vdd, pre=False, stop_ns=SETTLE_STOP_NS, step_ns=SETTLE_STEP_NS)
               + settle_lines("settle_pre", vdd, pre=True, stop_ns=SETTLE_PRE_STOP_NS,
                              step_ns=SETTLE_FAST_STEP_NS)
               + settle_lines("settle_amb", vdd, pre=False, stop_ns=SETTLE_AMB_STOP_NS,
                              step_ns=SETTLE_FAST_STEP_NS, to_ambient=True),
               SETTLE_OPTIONS)
    run_ngspice(settle_deck)

    # supply current at the fit and test points, after one clock pulse
    # With the clock stopped the window's output latches are bistable, and an operating point leaves them in
    # whatever state its gmin steps reach, some of which draw tens of microamperes.
    supply_points = [(code, vdd, state) for state in (True, False) for code in SUPPLY_CODES]
    supply_points += [(8, supply, state) for state in (True, False) for supply in fit_supplies
                      if abs(supply - vdd) > 1e-6]
    supply_tags = [f"fit_{'cold' if state else 'ambient'}_c{code}_v{round(supply * 1000)}"
                   for code, supply, state in supply_points]
    body = []
    for tag, point in zip(supply_tags, supply_points):
        body += supply_lines(tag, *point)
    for state in ("cold", "ambient"):
        body += supply_lines(f"check_{state}", TEST_CODE, test_vdd, state == "cold")
    supply_deck = folder / "model_supply.sp"
    write_deck(supply_deck, "model bench: supply current after a comparator decision", settings, body,
               SUPPLY_OPTIONS, pulse=True)
    run_ngspice(supply_deck)
    currents = [dict(code=code, vdd_v=supply, cold=state, idd_ma=read_supply(folder / f"{tag}_supply.dat"))
                for tag, (code, supply, state) in zip(supply_tags, supply_points)]

    cold = []
    for tag, (code, supply) in zip(tags, points):
        point = state_figures(text, folder, tag, fit_deck.name)
        point.update(code=code, vdd_v=supply)
        cold.append(point)
    ambient = state_figures(text, folder, "fit_ambient", fit_deck.name)
    tau_ns = model_fit.time_constant(*read_settling(folder / "settle.dat"), SETTLE_START_NS)
    tau_pre_ns = model_fit.time_constant(*read_settling(folder / "settle_pre.dat"), SETTLE_START_NS)
    tau_amb_ns = model_fit.time_constant(*read_settling(folder / "settle_amb.dat"), SETTLE_START_NS)

    parameters, residuals = model_fit.fit(cold, ambient, currents, temp, vdd, IBIAS_UA, tau_ns, tau_pre_ns,
                                          tau_amb_ns)
    params = folder / "acl_model.params"
    model_fit.write_parameters(params, parameters, "scripts/model_bench.py")

    # transistor answer at the test point
    check_deck = folder / "model_check.sp"
    write_deck(check_deck, "model bench: transistor answer at the test point", settings,
               point_lines("check_cold", TEST_CODE, test_vdd, cold=True)
               + point_lines("check_ambient", TEST_CODE, test_vdd, cold=False), POINT_OPTIONS)
    text = run_ngspice(check_deck)
    transistor = {state: state_figures(text, folder, f"check_{state}", check_deck.name)
                  for state in ("cold", "ambient")}
    for state, figures in transistor.items():
        figures.update(model_fit.flags(figures["rep_ratio"]))
        figures["idd_ma"] = read_supply(folder / f"check_{state}_supply.dat")

    # model at the same point, settled for 20 time constants in each state
    settle_ns = math.ceil(20 * max(tau_ns, tau_pre_ns, tau_amb_ns))
    model = run_model(folder, params, TEST_CODE, test_vdd, temp, settle_ns)
    errors = model_fit.compare(model, transistor)

    figures = dict(errors)
    figures.update(te_model_k=model["cold"]["te_k"], te_transistor_k=transistor["cold"]["te_k"],
                   test_code=TEST_CODE, test_vdd_v=test_vdd, tau_ns=tau_ns, tau_pre_ns=tau_pre_ns,
                   tau_amb_ns=tau_amb_ns)
    figures.update(residuals)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchFault, FitFault) as fault:
        print(f"model_bench: {fault}", file=sys.stderr)
        sys.exit(1)
