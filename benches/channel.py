#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# channel.py    Package channel, pads and termination at one corner
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from rospam import channel, spice  # noqa: E402

UNIT_INTERVAL = 500e-12
EDGE          = 60e-12
PULSE_START   = 1e-9
STEP          = 50e6
POINTS        = 400
PAD_BIAS      = 0.9
PAD_FREQUENCY = 100e6
TRAN_STOP     = 10e-9
TIME_STEP     = 5e-12
PULSE_LIMIT   = 2.0

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

PORTS = """
* 50 ohm ports, victim driven
vs_loss  s_loss  0  dc 0 ac 1
rs_loss  s_loss  l_tv  50
xloss    l_tv l_ta1 l_ta2 l_rv l_ra1 l_ra2 0 chan_pkg
r1_loss  l_ta1 0 50
r2_loss  l_ta2 0 50
r3_loss  l_rv  0 50
r4_loss  l_ra1 0 50
r5_loss  l_ra2 0 50

* 50 ohm ports, aggressor a1 driven
vs_a1    s_a1  0  dc 0 ac 1
rs_a1    s_a1  f_ta1  50
xa1      f_tv f_ta1 f_ta2 f_rv f_ra1 f_ra2 0 chan_pkg
r1_a1    f_tv  0 50
r2_a1    f_ta2 0 50
r3_a1    f_rv  0 50
r4_a1    f_ra1 0 50
r5_a1    f_ra2 0 50

* 50 ohm ports, aggressor a2 driven
vs_a2    s_a2  0  dc 0 ac 1
rs_a2    s_a2  g_ta2  50
xa2      g_tv g_ta1 g_ta2 g_rv g_ra1 g_ra2 0 chan_pkg
r1_a2    g_tv  0 50
r2_a2    g_ta1 0 50
r3_a2    g_rv  0 50
r4_a2    g_ra1 0 50
r5_a2    g_ra2 0 50

* pad cell alone
vpad     pad_bias 0 dc {pad_bias} ac 1
xpad     pad_bias vdd 0 pad_esd
"""

# The 50 ohm source stands for the calibrated driver, so it is a fixture like the ports.
LINK = """
rs_{tag}  s_{tag}  tx_{tag}  50
xtx_{tag} tx_{tag} vdd 0 pad_esd
xch_{tag} tx_{tag} ta1_{tag} ta2_{tag} rx_{tag} ra1_{tag} ra2_{tag} 0 chan_pkg
xrx_{tag} rx_{tag} vdd 0 pad_esd
xrt_{tag} rx_{tag} vdd vdd 0 term
r1_{tag}  ta1_{tag} mid 50
r2_{tag}  ta2_{tag} mid 50
r3_{tag}  ra1_{tag} mid 50
r4_{tag}  ra2_{tag} mid 50
"""

SUPPLY = """
vdd      vdd 0 {vdd}
vmid     mid 0 {mid}
"""


def ac_deck(where):
    vdd = where["vdd"]
    return "\n".join([
        f"* channel ac at {where['name']}",
        spice.preamble(where, ["chan_pkg.sp"]),
        SUPPLY.format(vdd=vdd, mid=vdd / 2),
        PORTS.format(pad_bias=PAD_BIAS),
        "* link, linearised at mid swing",
        f"vs_lin   s_lin 0 dc {vdd / 2} ac 1",
        LINK.format(tag="lin"),
        ".control",
        "ac lin 1 1e3 1e3",
        "let dc_re = real(v(rx_lin))",
        "let dc_im = imag(v(rx_lin))",
        "wrdata dc.txt dc_re dc_im",
        f"ac lin {POINTS} {STEP} {STEP * POINTS}",
        "let loss_re = real(v(l_rv))",
        "let loss_im = imag(v(l_rv))",
        "let a1_re = real(v(f_rv))",
        "let a1_im = imag(v(f_rv))",
        "let a2_re = real(v(g_rv))",
        "let a2_im = imag(v(g_rv))",
        "let pad_re = real(i(vpad))",
        "let pad_im = imag(i(vpad))",
        "let link_re = real(v(rx_lin))",
        "let link_im = imag(v(rx_lin))",
        "wrdata ac.txt loss_re loss_im a1_re a1_im a2_re a2_im pad_re pad_im link_re link_im",
        ".endc",
        ".end",
        "",
    ])


def tran_deck(where):
    vdd = where["vdd"]
    rise, fall = PULSE_START + EDGE, PULSE_START + UNIT_INTERVAL
    source = (f"vs_pulse s_pulse 0 pwl(0 0 {PULSE_START:.4g} 0 {rise:.4g} {vdd} "
              f"{fall:.4g} {vdd} {fall + EDGE:.4g} 0)")
    return "\n".join([
        f"* channel pulse at {where['name']}",
        spice.preamble(where, ["chan_pkg.sp"]),
        SUPPLY.format(vdd=vdd, mid=vdd / 2),
        "* one unit interval, full swing",
        source,
        LINK.format(tag="pulse"),
        ".option klu",
        ".control",
        f"tran {TIME_STEP:.4g} {TRAN_STOP:.4g}",
        "wrdata tran.txt v(rx_pulse)",
        ".endc",
        ".end",
        "",
    ])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def complex_columns(path, names):
    frequency, columns = spice.waveforms(path, [f"{name}_{part}" for name in names for part in ("re", "im")])
    return frequency, {name: columns[f"{name}_re"] + 1j * columns[f"{name}_im"] for name in names}


def at_frequency(frequency, values, target):
    index = int(numpy.argmin(numpy.abs(frequency - target)))
    if abs(frequency[index] - target) > 1:
        raise spice.SimulationError(f"no ac point at {target:g} Hz")
    return values[index]


def figures(where):
    folder = where["folder"]
    vdd = where["vdd"]
    spice.run(ac_deck(where), folder, "channel_ac")
    spice.run(tran_deck(where), folder, "channel_tran")

    _, dc = complex_columns(folder / "dc.txt", ["dc"])
    dc_gain = float(numpy.real(dc["dc"][0]))
    frequency, ac = complex_columns(folder / "ac.txt", ["loss", "a1", "a2", "pad", "link"])

    result = {}
    result["loss_db"] = channel.loss_db(at_frequency(frequency, ac["loss"], 1e9), 1.0)
    for name in ("a1", "a2"):
        result[f"fext_{name}_db"] = channel.transmission_db(at_frequency(frequency, ac[name], 1e9), 1.0)
    result["fext_db"] = channel.weaker_coupling_db([result["fext_a1_db"], result["fext_a2_db"]])
    pad_current = at_frequency(frequency, ac["pad"], PAD_FREQUENCY)
    result["pad_ff"] = -numpy.imag(pad_current) / (2 * numpy.pi * PAD_FREQUENCY) * 1e15

    time, tran = spice.waveforms(folder / "tran.txt", ["rx"])
    response = tran["rx"] - tran["rx"][0]
    reference_time, reference = channel.predicted_pulse(
        frequency, ac["link"], dc_gain, vdd, UNIT_INTERVAL, EDGE, PULSE_START)
    result["pulse_error_pct"] = channel.peak_error_pct(time, response, reference_time, reference)

    main, others = channel.cursors(time, response, UNIT_INTERVAL)
    total = channel.cursor_sum(others)
    step = vdd * dc_gain
    result["h0_mv"] = main * 1e3
    result["cursor_sum_mv"] = total * 1e3
    result["level_spacing_mv"] = step / 3 * 1e3
    result["eye_worst_mv"] = channel.pam4_worst_eye(step / 3 * 1e3, main / step, total / step)
    return result, (frequency, ac, time, response, reference_time, reference)


def plot(where, traces, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    frequency, ac, time, response, reference_time, reference = traces
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(10, 4))
    for name, label in (("loss", "victim"), ("a1", "FEXT from a1"), ("a2", "FEXT from a2")):
        left.plot(frequency / 1e9, 20 * numpy.log10(numpy.abs(2 * ac[name])), label=label)
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("|S21| (dB)")
    left.set_xlim(0, 10)
    left.set_ylim(-60, 0)
    left.grid(True)
    left.legend()
    right.plot(time * 1e9, response * 1e3, label="transient")
    right.plot(reference_time * 1e9, reference * 1e3, "--", label="inverse FFT of S21")
    right.set_xlim(0, time[-1] * 1e9)
    right.set_xlabel("time (ns)")
    right.set_ylabel("pulse response (mV)")
    right.grid(True)
    right.legend()
    figure.suptitle(f"Package channel with pads and termination, {where['name']} corner (schematic)")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", action="store_true")
    options = parser.parse_args()

    where = spice.corner()
    result, traces = figures(where)
    for name, value in result.items():
        if not numpy.isfinite(value):
            raise spice.SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")
    if options.plot:
        plot(where, traces, spice.ROOT / "doc" / "plots" / "channel_loss.png")

    # The cursors and the eye come from the transient pulse, so a pulse that strays from
    # its own S21 fails the bench after the figures are printed.
    channel.check_pulse_error(result["pulse_error_pct"], PULSE_LIMIT)


if __name__ == "__main__":
    main()
