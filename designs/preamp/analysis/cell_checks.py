"""The gain-cell model against ngspice runs of the fbcell_loop bench, one figure of each kind."""
import math
from pathlib import Path

from carrel.analysis import checks, poles, spice
from designs.preamp.analysis import bench, gain_cell

BAND = (1e5, 2e9)               # Hz, the AC run behind the pole fit
POINTS_PER_DECADE = 40
HIGHEST_POLE = 5e8              # Hz, poles compared
TOLERANCE = checks.TOLERANCE | {"loaded_gain": 0.10, "input_impedance": 0.10, "impulse_peak": 0.10}


# LOADED GAIN AND INPUT IMPEDANCE

def loaded_gain(corner, folder, tolerance=TOLERANCE["loaded_gain"], values=None):
    values = bench.model_values(corner, folder) if values is None else values
    simulated = spice.run(bench.as_written(corner), Path(folder) / "loaded_gain", expect=["a1"])["a1"]
    return checks.compare("loaded A1", corner.name, gain_cell.loaded_gain(bench.OPTIONS, values), simulated, tolerance)


def input_impedance(corner, folder, tolerance=TOLERANCE["input_impedance"], values=None):
    values = bench.model_values(corner, folder) if values is None else values
    control = ("ac lin 1 100k 100k\nlet zin = mag(v(in))\n" 'echo "zin = $&zin"\n')
    simulated = spice.run(bench.deck(corner, "", control), Path(folder) / "input_impedance", expect=["zin"])["zin"]
    model = gain_cell.input_impedance(bench.OPTIONS, values)
    return checks.compare("input impedance", corner.name, model, simulated, tolerance)


# POLES

def closed_loop_poles(corner, folder, values=None):
    """The significant closed-loop poles of the model against those of a rational fit to an AC run."""
    values = bench.model_values(corner, folder) if values is None else values
    response = gain_cell.closed_loop(bench.OPTIONS, values, bench.DETECTOR)
    start, stop = BAND
    control = (f"ac dec {POINTS_PER_DECADE} {start:g} {stop:g}\n"
               "let real_part = real(v(out))\nlet imaginary_part = imag(v(out))\n"
               "wrdata closed_loop.txt real_part imaginary_part\n")
    run_folder = Path(folder) / "closed_loop"
    spice.run(bench.deck(corner, bench.detector(), control), run_folder)
    frequencies, measured = checks.read_ac(run_folder / "closed_loop.txt")
    in_band = [pole for pole in response.poles() if abs(pole) < 2 * math.pi * stop]
    fitted, misfit, order = checks.settled_fit(frequencies, measured, max(2, len(in_band) // 2))
    model = poles.significant_poles(response, HIGHEST_POLE)
    found = [pole / (2 * math.pi) for pole in fitted.poles()
             if pole.imag >= 0 and pole.real < 0 and abs(pole) < 2 * math.pi * 2 * HIGHEST_POLE]
    return checks.match_poles(model, found, corner.name), misfit, order


# IMPULSE PEAK

def impulse_peak(corner, folder, tolerance=TOLERANCE["impulse_peak"], values=None):
    values = bench.model_values(corner, folder) if values is None else values
    response = gain_cell.closed_loop(bench.OPTIONS, values, bench.DETECTOR)
    model = poles.impulse(response, bench.CHARGE, width=bench.PULSE_WIDTH).peak
    extra = bench.detector() + bench.charge_source(bench.CHARGE)
    control = "tran 20p 150n 0 20p\n" + bench.peak_control("peak")
    found = spice.run(bench.deck(corner, extra, control), Path(folder) / "impulse", expect=["peak_high", "peak_low"])
    simulated = bench.peak(found, "peak")
    return checks.compare("stage-1 impulse peak", corner.name, model, simulated, tolerance)
