"""Model bench: the real-number model's parameters from block runs, its 16 kHz gain against the transistors'.

Every parameter comes from the project's own small decks (benches/model_*.sp) at the corner that
signoff hands over. The model then runs in Icarus on a 16 kHz tone, at its time step and at a
quarter of it, and the front end runs on transistors at 16 kHz for the comparison.
"""

import json
import math
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import model_fit
import spice_run
import spice_table
from spice_table import TableError

ROOT = Path(__file__).resolve().parents[1]
DECKS = {name: ROOT / f"benches/model_{name}.sp" for name in ("detector", "caps", "ota", "settle", "leakage", "chain")}
SOURCES = [ROOT / "rtl/thz_wake.sv", ROOT / "rtl/thz_sequencer.sv", ROOT / "model/thz_pixel_model.sv"]

TONE_HZ = 16e3
STEP_NS = 50.0
WIRE_F = 5e-15                  # CWDET, det's wire estimate in the front end
RESPONSIVITY_VPW = 513.7        # detector_rf at tt in the clean-clone sign-off run; no gain figure uses it
TONE_POWER_W = 1e-6
SAMPLE_NS = 250.0
TONE_PERIODS = 32
NOISE_RECORD_S = 16e-3
NOISE_SEGMENT_S = 1e-3
NOISE_BAND_HZ = 4e3
MAX_STEP_DISAGREEMENT_DB = 0.05
MAX_SETTLE_DISAGREEMENT = 0.03  # relative, transistor settling at a quarter of the step
SETTLE_STEPS_NS = (20.0, 5.0)
EN_AT, RELEASE_AT, STEP_AT = 1e-6, 9e-6, 15e-6   # benches/model_settle.sp
RELEASE_NS = 5502.0
STEP_WINDOW = 8e-6
MAX_MODEL_SETTLE_S = 5e-3     # longest run-in before a model record; the sine fit takes out the rest as drift


# MODEL'S EQUATIONS

def conductance(resistance):
    """1/R, where an infinite resistance (no path) gives zero."""
    return 0.0 if math.isinf(resistance) else 1 / resistance


def response(parameters, frequency):
    """Transfer of the model's equations from the rectified voltage to the output at frequency (Hz).

    det takes the rectified voltage through the detector's resistance and holds its own
    capacitance and Cin to the gates. The gates hold Cin, Cf to the outputs with the
    pseudo-resistor, and their own capacitance and leakage, and the OTA gives A(f) times
    their voltage.
    """
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    p = parameters
    ota = p["OTA_GAIN"] / ((1 + s / (2 * math.pi * p["OTA_POLE1_HZ"])) * (1 + s / (2 * math.pi * p["OTA_POLE2_HZ"])))
    source = 1 / p["DETECTOR_R_OHM"]
    coupling = s * p["CIN_F"]
    det = source + s * p["DETECTOR_C_F"] + coupling
    gates = (coupling + (1 / p["PSEUDO_R_OHM"] + s * p["CF_F"]) * (1 + ota) + s * p["CGATE_F"]
             + conductance(p["GATE_LEAK_OHM"]))
    gate_voltage = coupling * source / det / (gates - coupling**2 / det)
    return ota * gate_voltage


def band_edges(parameters):
    """Lower and upper -3 dB frequencies (Hz) of the model's response about its peak."""
    frequency = np.logspace(-1, 8, 1801)
    gain = np.abs(response(parameters, frequency))
    peak = int(np.argmax(gain))
    level = gain[peak] / math.sqrt(2)
    below = np.nonzero(gain[:peak] < level)[0]
    above = np.nonzero(gain[peak:] < level)[0]
    if len(below) == 0 or len(above) == 0:
        raise TableError("the model's response has no band edge between 0.1 Hz and 100 MHz")
    low = below[-1]
    high = peak + above[0]

    def edge(a, b):
        fraction = (gain[a] - level) / (gain[a] - gain[b])
        return float(10 ** (math.log10(frequency[a]) + fraction * (math.log10(frequency[b]) - math.log10(frequency[a]))))

    return edge(low + 1, low), edge(high - 1, high)


def input_noise(parameters, frequency=TONE_HZ):
    """The densities that the model adds in power, referred to its input (V/rtHz)."""
    p = parameters
    omega = 2 * math.pi * frequency
    gates = (p["CIN_F"] + p["CF_F"] + p["CGATE_F"]) / p["CIN_F"]
    pseudo = math.sqrt(2) * p["PSEUDO_NOISE"] / (omega * p["CIN_F"])
    return math.sqrt(p["DETECTOR_NOISE"] ** 2 + p["DARK_NOISE"] ** 2 + (p["OTA_NOISE"] * gates) ** 2 + pseudo**2)


# ICARUS

def testbench(parameters, mode, step_ns, settle_s, record_s, power_w=TONE_POWER_W):
    """A testbench around the model with the given parameters.

    mode is tone (a 16 kHz sine on the power), noise (no power), step (power on 2 us after
    ready) or am (the power keyed on and off at 16 kHz, with noise).
    """
    settings = {"STEP_NS": step_ns, "NOISE_SCALE": 0.0 if mode in ("tone", "step") else 1.0, **parameters}
    for name in ("GATE_LEAK_OHM", "OTA_POLE2_HZ"):
        if math.isinf(settings.get(name, 0.0)):
            settings[name] = 0.0   # the model reads 0 as none
    overrides = ",\n        ".join(f".{name}({value!r})" for name, value in sorted(settings.items()))
    power = {
        "tone": f"{power_w!r} * (1.0 + $sin(2.0 * 3.14159265358979 * {TONE_HZ!r} * $realtime * 1.0e-9))",
        "noise": "0.0",
        "step": f"(stepped ? {power_w!r} : 0.0)",
        "am": f"(keyed ? {power_w!r} : 0.0)",
    }[mode]
    return f"""`timescale 1ns/1ps
module model_tb;
    real rf_power_w, outp, outn, vgb, supply_current_a;
    logic pd, clk, ready, stepped, keyed;
    integer record;

    thz_pixel_model #(
        {overrides}
    ) dut (
        .rf_power_w(rf_power_w), .pd(pd), .clk(clk), .ready(ready),
        .outp(outp), .outn(outn), .vgb(vgb), .supply_current_a(supply_current_a)
    );

    // The step comes 2 us after ready.
    initial begin
        @(posedge ready);
        #{"2000 stepped = 1'b1" if mode == "step" else "0"};
    end

    initial clk = 1'b0;
    always #500 clk = ~clk;
    initial keyed = 1'b0;
    always #({0.5e9 / TONE_HZ!r}) keyed = ~keyed;
    always #({step_ns / 4!r}) rf_power_w = {power};

    initial begin
        stepped = 1'b0;
        rf_power_w = 0.0;
        // pd rises after time zero, because the synchroniser clears on its
        // edge, and falls 2 ns after a rising clock edge, the slowest phase.
        pd = 1'bx;
        record = $fopen("model_{mode}.txt");
        $fdisplay(record, "time vout emf ready");
        #1 pd = 1'b1;
        #{RELEASE_NS - 1!r} pd = 1'b0;
        @(posedge ready);
        $fdisplay(record, "# ready_ns %0.3f", $realtime);
        #({settle_s * 1e9!r});
        repeat ({int(round(record_s * 1e9 / SAMPLE_NS))}) begin
            #({SAMPLE_NS!r});
            $fdisplay(record, "%.12e %.12e %.12e %0d", $realtime * 1.0e-9, outp - outn, dut.emf, ready);
        end
        $fclose(record);
        $finish;
    end
endmodule
"""


def icarus(parameters, mode, step_ns, settle_s, record_s, folder, power_w=TONE_POWER_W):
    """Run the model in Icarus and return its table as {time, vout, emf} and the time of ready (s)."""
    name = f"model_{mode}_{int(round(step_ns * 1000))}ps"
    bench = Path(folder) / f"{name}.sv"
    bench.write_text(testbench(parameters, mode, step_ns, settle_s, record_s, power_w))
    binary = Path(folder) / f"{name}.vvp"
    table = Path(folder) / f"model_{mode}.txt"
    table.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES), str(bench)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise TableError(f"iverilog failed on {bench.name}: {(compiled.stderr or compiled.stdout).strip()[:300]}")
    ran = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "error" in (ran.stdout + ran.stderr).lower():
        raise TableError(f"vvp failed on {bench.name}")
    return read_model_table(table, record_s)


def read_model_table(path, record_s):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path.name}: the model wrote no table")
    lines = path.read_text().splitlines()
    ready = [line.split()[2] for line in lines if line.startswith("# ready_ns")]
    if len(ready) != 1:
        raise TableError(f"{path.name}: ready rose {len(ready)} times, not once")
    if lines[0].split() != ["time", "vout", "emf", "ready"]:
        raise TableError(f"{path.name}: no header")
    rows = [line for line in lines[1:] if not line.startswith("#")]
    expected = int(round(record_s * 1e9 / SAMPLE_NS))
    if len(rows) != expected:
        raise TableError(f"{path.name}: {len(rows)} rows, not {expected}")
    try:
        data = np.array([[float(word) for word in row.split()] for row in rows])
    except ValueError:
        raise TableError(f"{path.name}: a row is not numbers") from None
    if data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise TableError(f"{path.name}: a row is cut short or not finite")
    if np.any(data[:, 3] != 1):
        raise TableError(f"{path.name}: ready fell during the record")
    return {"time": data[:, 0], "vout": data[:, 1], "emf": data[:, 2]}, float(ready[0]) * 1e-9


def model_gain(record):
    """Gain (dB) and phase (deg) from the rectified tone to the output."""
    output, output_phase = model_fit.sine_fit(record["time"], record["vout"], TONE_HZ)
    source, source_phase = model_fit.sine_fit(record["time"], record["emf"], TONE_HZ)
    if source == 0:
        raise TableError("the model's rectified voltage carries no tone")
    phase = math.degrees(math.remainder(output_phase - source_phase, 2 * math.pi))
    return 20 * math.log10(output / source), phase


# TRANSISTOR BLOCKS

def settling(table, tstep_ns):
    """Bias, vgb and amplifier settling figures from benches/model_settle.sp's table."""
    time, vout, vcm, vgb, supply = (table[name] for name in ("time", "vout", "vcm", "vgb", "supply"))
    before_release = time <= RELEASE_AT - 0.1e-6
    window = (time >= STEP_AT - tstep_ns * 1e-9) & (time <= STEP_AT + STEP_WINDOW)
    steady = (time >= RELEASE_AT + 3e-6) & (time <= STEP_AT - 0.1e-6)
    peak = vout[window][np.argmax(np.abs(vout[window] - vout[window][0]))]
    return {
        "vcm_v": float(vcm[before_release][-1]),
        "vgb_v": float(vgb[before_release][-1]),
        "tau_bias_ns": 1e9 * model_fit.crossing_time(time[before_release], vcm[before_release], EN_AT),
        "tau_vgb_ns": 1e9 * model_fit.crossing_time(time[before_release], vgb[before_release], EN_AT),
        "settle_us": 1e6 * model_fit.crossing_time(time[window], vout[window], STEP_AT, final=peak),
        "active_current_ua": 1e6 * float(np.mean(supply[steady])),
    }


def gate_leakage(split_gohm, pseudo_gohm, notes):
    """The gates' leakage (GOhm) from the 10 Hz split, infinite (none) where the split is not positive.

    The split is negative when the outputs reach the gates by more than the gates' own
    conductance, as through a pseudo-resistor with a starved OTA's collapsed outputs at one
    end. The model has no element for that, so the gates get no leakage path.
    """
    if not math.isfinite(split_gohm):
        raise TableError(f"the gate leakage reads {split_gohm}")
    if split_gohm > 0:
        return split_gohm
    notes.append(f"gate leakage clamped to none: the 10 Hz split reads {split_gohm:.4g} GOhm"
                 f" against {pseudo_gohm:.4g} GOhm of pseudo-resistor")
    return math.inf


def solved(log, name):
    """A deck's log, unless its operating point fell back to a transient one, which leaves gigaohm nodes unsettled."""
    if "transient op started" in log.lower():
        raise TableError(f"{name}: the operating point was not solved")
    return log


def block_figures(run, folder, notes, failures):
    # The decks are independent, so they run side by side. The two settling
    # runs write the same table and stay in order on one thread.
    def settle_runs():
        runs = []
        for step in SETTLE_STEPS_NS:
            run("settle", {"tstep": f"{step}n"}, suffix=f"_{int(step)}ns")
            table = spice_table.read(folder / "model_settle.txt", ["time", "vout", "vcm", "vgb", "supply"], min_rows=500)
            runs.append(settling(table, step))
        return runs

    with ThreadPoolExecutor(max_workers=6) as pool:
        jobs = {name: pool.submit(run, name) for name in ("detector", "caps", "ota", "chain")}
        jobs["leakage"] = pool.submit(run, "leakage", includes="logic")
        jobs["settle"] = pool.submit(settle_runs)
    return block_results({name: job.exception() or job.result() for name, job in jobs.items()}, folder, notes, failures)


def block_results(done, folder, notes, failures):
    """The block figures from each deck's log (or table), or the error that its run raised."""
    def result(name):
        if isinstance(done[name], BaseException):
            raise done[name]
        return done[name]

    found = {}
    log = solved(result("detector"), "model_detector")
    for name in ("detector_r_kohm", "detector_c_ff", "dark_r_kohm", "dark_c_ff", "detector_noise_nv", "dark_noise_nv"):
        found[name] = spice_run.printed(log, name)

    log = solved(result("caps"), "model_caps")
    for name in ("cin_ff", "cf_ff", "cgate_ff", "cinput_ff", "pseudo_r_gohm", "gate_leak_gohm", "gate_noise_nv"):
        found[name] = spice_run.printed(log, name)
    for name in ("cin_ff", "cf_ff", "cgate_ff", "pseudo_r_gohm", "gate_noise_nv"):
        if found[name] <= 0:
            raise TableError(f"{name} = {found[name]:.4g} is not positive")
    split = found["gate_leak_gohm"]
    found["gate_leak_gohm"] = gate_leakage(split, found["pseudo_r_gohm"], notes)
    if math.isinf(found["gate_leak_gohm"]):
        found["gate_leak_split_gohm"] = split

    log = solved(result("ota"), "model_ota")
    table = spice_table.read(folder / "model_ota_ac.txt", ["frequency", "gain_re", "gain_im"], min_rows=50)
    gain = table["gain_re"] + 1j * table["gain_im"]
    dc, found["ota_pole1_hz"], found["ota_pole2_hz"] = model_fit.open_loop(table["frequency"], gain)
    found["ota_gain_db"] = 20 * math.log10(dc)
    found["ota_gbw_mhz"] = dc * found["ota_pole1_hz"] * 1e-6
    if math.isinf(found["ota_pole2_hz"]):
        notes.append(f"no second OTA pole: its open-loop gain never exceeds unity"
                     f" ({dc:.4g} at {table['frequency'][0]:g} Hz)")
    found["amplifier_noise_uv"] = spice_run.printed(log, "output_noise_uv")

    runs = result("settle")
    for name in ("tau_bias_ns", "tau_vgb_ns", "settle_us"):
        coarse, fine = runs[0][name], runs[1][name]
        if abs(coarse - fine) > MAX_SETTLE_DISAGREEMENT * abs(fine):
            raise TableError(f"{name} reads {coarse:.4g} at {SETTLE_STEPS_NS[0]} ns and {fine:.4g} at {SETTLE_STEPS_NS[1]} ns")
    found.update(runs[1])

    # The whole pixel in power-down has the most fragile operating point of
    # these decks, and no gain figure needs it. If it fails, the bench still
    # prints what the other runs give before it exits with the error.
    try:
        log = result("leakage")
        found["pd_current_na"] = spice_run.printed(log, "pd_current_na")
    except TableError as error:
        failures.append(f"power-down run: {error}")
        notes.append("the model runs keep the model's own default power-down current")
    else:
        if found["pd_current_na"] <= 0:
            raise TableError("the power-down current is not positive")

    # The transistor front end is the reference, so its deck gets no help with
    # the operating point. With a starved OTA tail it fell back to a transient
    # one at ss_cold, and a note says so.
    log = result("chain")
    if "transient op started" in log.lower():
        notes.append("model_chain: the front end's operating point fell back to a transient one")
    found["transistor_gain_db"] = spice_run.printed(log, "transistor_gain_db")
    found["transistor_phase_deg"] = spice_run.printed(log, "transistor_phase_deg")
    return found


def gate_current_noise(found, frequency=TONE_HZ):
    """Current noise (A/rtHz) into one gate, from the gates' noise voltage with every port held."""
    admittance = abs(1e-9 / found["pseudo_r_gohm"] + 1e-9 * conductance(found["gate_leak_gohm"])
                     + 2j * math.pi * frequency * (found["cin_ff"] + found["cf_ff"] + found["cgate_ff"]) * 1e-15)
    return found["gate_noise_nv"] * 1e-9 * admittance / math.sqrt(2)


def amplifier_noise_gains(parameters, frequency=TONE_HZ):
    """Output noise per unit of the OTA's gate-referred noise and per unit of current into the gates.

    The inputs are held, as in benches/model_ota.sp.
    """
    s = 2j * math.pi * frequency
    p = parameters
    ota = p["OTA_GAIN"] / ((1 + s / (2 * math.pi * p["OTA_POLE1_HZ"])) * (1 + s / (2 * math.pi * p["OTA_POLE2_HZ"])))
    feedback = 1 / p["PSEUDO_R_OHM"] + s * p["CF_F"]
    gates = feedback + s * (p["CIN_F"] + p["CGATE_F"]) + conductance(p["GATE_LEAK_OHM"])
    return abs(ota * gates / (gates + feedback * ota)), abs(ota / (gates + feedback * ota))


def ota_noise(parameters, output_noise):
    """The OTA's gate-referred density that, with the gates' current noise, gives the output noise."""
    voltage, current = amplifier_noise_gains(parameters)
    rest = output_noise**2 - 2 * (current * parameters["PSEUDO_NOISE"]) ** 2
    if rest <= 0:
        raise TableError("the gates' current noise alone exceeds the amplifier's output noise")
    return math.sqrt(rest) / voltage


def model_parameters(found, vdd):
    parameters = {
        "RESPONSIVITY_VPW": RESPONSIVITY_VPW,
        "DETECTOR_R_OHM": found["detector_r_kohm"] * 1e3,
        "DETECTOR_C_F": (found["detector_c_ff"] + found["cinput_ff"]) * 1e-15 + WIRE_F,
        "DETECTOR_NOISE": found["detector_noise_nv"] * 1e-9,
        "DARK_NOISE": found["dark_noise_nv"] * 1e-9,
        "CIN_F": found["cin_ff"] * 1e-15,
        "CF_F": found["cf_ff"] * 1e-15,
        "CGATE_F": found["cgate_ff"] * 1e-15,
        "PSEUDO_R_OHM": found["pseudo_r_gohm"] * 1e9,
        "GATE_LEAK_OHM": found["gate_leak_gohm"] * 1e9,
        "PSEUDO_NOISE": gate_current_noise(found),
        "OTA_GAIN": 10 ** (found["ota_gain_db"] / 20),
        "OTA_POLE1_HZ": found["ota_pole1_hz"],
        "OTA_POLE2_HZ": found["ota_pole2_hz"],
        "VDDA_V": vdd,
        "VCM_V": found["vcm_v"],
        "VGB_V": found["vgb_v"],
        "TAU_BIAS_NS": found["tau_bias_ns"],
        "TAU_VGB_NS": found["tau_vgb_ns"],
        "ACTIVE_CURRENT_A": found["active_current_ua"] * 1e-6,
    }
    if "pd_current_na" in found:
        parameters["PD_CURRENT_A"] = found["pd_current_na"] * 1e-9
    parameters["OTA_NOISE"] = ota_noise(parameters, found["amplifier_noise_uv"] * 1e-6)
    return parameters


def figures(folder):
    header, netlist = spice_run.environment()
    deck_parameters = spice_run.overrides(os.environ)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise TableError("SIGNOFF_VDD is not set")
    logic = [spice_run.standard_cells(header)]

    def run(name, extra=None, includes=(), suffix=""):
        text = spice_run.compose(DECKS[name], header, netlist, "model", {**deck_parameters, **(extra or {})},
                                 logic if includes == "logic" else ())
        return spice_run.simulate(f"model_{name}{suffix}", text, folder)

    notes, failures = [], []
    found = block_figures(run, Path(folder), notes, failures)
    parameters = model_parameters(found, vdd)
    found["ota_noise_nv"] = parameters["OTA_NOISE"] * 1e9
    found["gate_noise_fa"] = parameters["PSEUDO_NOISE"] * 1e15
    (Path(folder) / "model_parameters.json").write_text(json.dumps(parameters, indent=1, sort_keys=True) + "\n")

    # MODEL RUNS
    # A high-pass far below the band (a starved OTA pulls the gates off Vcm and
    # the pseudo-resistors up to tens of gigaohms) would need a run-in of
    # hundreds of milliseconds. The run-in stops at MAX_MODEL_SETTLE_S, and
    # what remains of the transient moves slowly over a record, where the sine
    # fit takes it out as offset and drift.
    settle = max(0.2e-3, 10 * parameters["PSEUDO_R_OHM"] * parameters["CF_F"])
    if settle > MAX_MODEL_SETTLE_S:
        notes.append(f"the model's run-in is {1e3 * MAX_MODEL_SETTLE_S:g} ms, short of ten high-pass time constants"
                     f" ({1e3 * settle:.3g} ms)")
        settle = MAX_MODEL_SETTLE_S
    tone_record = TONE_PERIODS / TONE_HZ

    # The two tone runs write one table and stay in order on one thread.
    def tones():
        return [model_gain(icarus(parameters, "tone", step, settle, tone_record, folder)[0]) for step in (STEP_NS, STEP_NS / 4)]

    with ThreadPoolExecutor(max_workers=3) as pool:
        tone_job = pool.submit(tones)
        noise_job = pool.submit(icarus, parameters, "noise", STEP_NS, settle, NOISE_RECORD_S, folder)
        step_job = pool.submit(icarus, parameters, "step", STEP_NS, 0.0, STEP_WINDOW + 8e-6, folder)
    gains = tone_job.result()
    if abs(gains[0][0] - gains[1][0]) > MAX_STEP_DISAGREEMENT_DB:
        raise TableError(f"the model's gain reads {gains[0][0]:.4f} dB at {STEP_NS} ns and {gains[1][0]:.4f} dB at a quarter")

    noise, _ = noise_job.result()
    output_density = model_fit.density(noise["time"], noise["vout"], TONE_HZ, NOISE_BAND_HZ, NOISE_SEGMENT_S)

    step, ready = step_job.result()
    step_at = ready + 2e-6
    window = step["time"] >= step_at - SAMPLE_NS * 1e-9
    peak = step["vout"][window][np.argmax(np.abs(step["vout"][window]))]
    model_settle = model_fit.crossing_time(step["time"][window], step["vout"][window], step_at, final=peak)

    low, high = band_edges(parameters)
    gain_db, phase = gains[0]
    figures = {
        "gain_error_db": abs(gain_db - found["transistor_gain_db"]),
        "model_gain_db": gain_db,
        "own_gain_db": gain_db,
        "model_gain_quarter_step_db": gains[1][0],
        "transistor_gain_db": found["transistor_gain_db"],
        "model_phase_deg": phase,
        "transistor_phase_deg": found["transistor_phase_deg"],
        "model_bandwidth_khz": high / 1e3,
        "model_highpass_hz": low,
        "model_noise_nv": 1e9 * output_density / 10 ** (gain_db / 20),
        "model_noise_sum_nv": 1e9 * input_noise(parameters),
        "model_settle_us": 1e6 * model_settle,
        "model_ready_us": 1e6 * ready - RELEASE_NS * 1e-3,
    }
    figures.update({name: value for name, value in found.items() if math.isfinite(value)})
    for note in notes:
        print(f"note: {note}")
    if failures:
        spice_table.report(figures)
        raise TableError("; ".join(failures))
    return figures


if __name__ == "__main__":
    spice_table.main(figures)
