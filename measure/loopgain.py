import argparse
import cmath
import math
import sys

from measure.waveform import MeasureError, column, emit, read_table


def double_injection(v_forward, v_return, i_forward):
    """Return ratio from one probe with two runs (Middlebrook's combination of both injections).

    v_forward and v_return are the voltages on the loop-input and driving sides of the series
    source with 1 V injected; i_forward is the current through that source toward the loop input
    with 1 A injected at its driving side.
    """
    voltage_ratio = -v_return / v_forward
    current_ratio = (1 - i_forward) / i_forward
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def differential(v_out, v_sense):
    """Return ratio of a differential loop broken by two antiphase series probes."""
    return -v_out / v_sense


def phase_margin(frequencies, gains):
    """Crossover frequency and phase margin of a return ratio that is positive at low frequency."""
    if len(frequencies) != len(gains) or len(gains) < 2:
        raise MeasureError("loop gain needs two or more points")
    if abs(gains[0]) <= 1:
        raise MeasureError(f"loop gain starts at {abs(gains[0]):.3g}, below unity")
    phases = [cmath.phase(gains[0])]
    for gain in gains[1:]:
        step = cmath.phase(gain) - phases[-1]
        step -= 2 * math.pi * round(step / (2 * math.pi))
        phases.append(phases[-1] + step)
    for index in range(1, len(gains)):
        high, low = abs(gains[index - 1]), abs(gains[index])
        if high >= 1 > low:
            share = math.log(high) / (math.log(high) - math.log(low))
            f0, f1 = frequencies[index - 1], frequencies[index]
            crossover = math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return crossover, 180 + math.degrees(phase)
    raise MeasureError("loop gain never falls through unity")


def complex_column(table, name):
    return [complex(re, im) for re, im in zip(column(table, name + "_re"), column(table, name + "_im"))]


def loop_figures(path, method):
    table = read_table(path)
    frequencies = column(table, "frequency")
    if method == "double":
        gains = [double_injection(*values) for values in zip(complex_column(table, "vforward"),
                                                             complex_column(table, "vreturn"),
                                                             complex_column(table, "iforward"))]
    else:
        gains = [differential(out, sense) for out, sense in zip(complex_column(table, "vout"),
                                                                 complex_column(table, "vsense"))]
    crossover, margin = phase_margin(frequencies, gains)
    return {"pm_deg": margin, "fc_mhz": crossover / 1e6, "t0": abs(gains[0])}


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margins of the stab bench; each loop is NAME=METHOD:RECORD")
    parser.add_argument("loops", nargs="+", help="for example cm_c0=double:stab_cm_c0.dat")
    arguments = parser.parse_args(argv)
    worst = {}
    try:
        for entry in arguments.loops:
            name, _, rest = entry.partition("=")
            method, _, path = rest.partition(":")
            if not name or method not in ("double", "differential") or not path:
                raise MeasureError(f"cannot read loop entry '{entry}'")
            figures = loop_figures(path, method)
            for key, value in figures.items():
                emit(f"{name}_{key}", value)
            group = name.split("_")[0]
            worst[group] = min(worst.get(group, figures["pm_deg"]), figures["pm_deg"])
            if group == "servo":
                worst["servo_t0"] = min(worst.get("servo_t0", figures["t0"]), figures["t0"])
    except (MeasureError, ZeroDivisionError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    for group, value in worst.items():
        emit(group if group.endswith("t0") else f"{group}_pm_deg", value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
