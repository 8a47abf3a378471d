"""Writer of the wrdata test inputs.

Writes the waves_*, access_*, bits_*, crossing_*, decode_*, leakage_* and wordline_* tables of
this folder (python3 tests/cases/make_cases.py) in the layout that ngspice 45 gives wrdata
under wr_singlescale and wr_vecnames. The keeper_*, col_mask_* and model_* files come from
make_column_cases.py and make_model_cases.py; the .json files, the seq_* reports and logs and the
sweep_* tables are hand-made.
"""

from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
NS = 1e-9
US = 1e-6
VDD = 1.2


def table(names, columns):
    """Text of one wrdata table."""
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    return "\n".join(lines) + "\n"


def pwl(times, corners):
    """Samples of a piecewise-linear wave given by (time, value) corners."""
    corner_times, corner_values = zip(*corners)
    return numpy.interp(times, corner_times, corner_values)


def ramp_wave(times, start, events, swing=VDD, edge=0.2 * NS):
    """Logic wave from start level through 50% crossings at the event times."""
    corners = [(times[0], start * swing)]
    level = start
    for event in events:
        corners += [(event - edge / 2, level * swing), (event + edge / 2, (1 - level) * swing)]
        level = 1 - level
    corners.append((times[-1], level * swing))
    return pwl(times, corners)


def write(name, text):
    (HERE / name).write_text(text)
    print(f"wrote {name}")


def good_waves():
    time = numpy.array([0.0, 0.5, 1.0, 2.0, 4.0]) * NS
    a = numpy.array([0.0, 0.3, 0.6, 1.2, 1.2])
    q0 = numpy.array([1.2, 1.2, 0.9, 0.1, 0.0])
    supply = numpy.array([-1.0e-6, -2.5e-4, -3.0e-4, -1.0e-6, -1.0e-6])
    return table(["time", "v(a)", "V(XDUT.Q0)", "i(vdd)"], [time, a, q0, supply])


def garbled_waves():
    good = good_waves().splitlines()
    header, rows = good[0], good[1:]
    cases = {
        "waves_empty.txt": "",
        "waves_no_header.txt": "\n".join(rows) + "\n",
        "waves_ragged.txt": "\n".join([header] + rows[:2] + [rows[2].rsplit(None, 1)[0]] + rows[3:]) + "\n",
        "waves_text.txt": "\n".join([header] + rows[:3] + [rows[3].replace("1.20000000e+00", "1.2x", 1)] + rows[4:]) + "\n",
        "waves_nan.txt": "\n".join([header] + rows[:1] + [rows[1].replace(" 3.00000000e-01", "            nan", 1)] + rows[2:]) + "\n",
        "waves_time_back.txt": "\n".join([header] + [rows[0], rows[2], rows[1]] + rows[3:]) + "\n",
        "waves_time_repeat.txt": "\n".join([header] + rows[:2] + [rows[1]] + rows[2:]) + "\n",
        "waves_one_row.txt": "\n".join([header, rows[0]]) + "\n",
        "waves_header_only.txt": header + "\n",
    }
    time = numpy.array([0.0, 1.0, 2.0]) * NS
    value = numpy.array([0.0, 0.6, 1.2])
    cases["waves_two_scales.txt"] = table(["time", "v(a)", "time", "v(b)"], [time, value, time, value])
    return cases


def crossing_wave():
    # Rise through 0.4 at 0.4 ns, fall through it at 5.4 ns, touch it at 8 ns, dwell on it from 10 ns.
    time = numpy.arange(0, 53) * 0.25 * NS
    corners = [(0, 0.0), (1, 1.0), (3, 1.0), (7, 0.0), (8, 0.4), (9, 0.0),
               (10, 0.4), (11, 0.4), (12, 1.0), (13, 1.0)]
    v = pwl(time, [(at * NS, value) for at, value in corners])
    return table(["time", "v(sig)"], [time, v])


def access_read():
    time = numpy.arange(0, 301) * 0.1 * NS
    rwl = ramp_wave(time, 0, [2.0 * NS, 12.0 * NS, 22.0 * NS])
    q_rise = ramp_wave(time, 0, [3.5 * NS, 15.0 * NS, 23.0 * NS])
    q_fall = ramp_wave(time, 1, [4.5 * NS, 13.0 * NS, 26.0 * NS])
    return table(["time", "v(rwl)", "v(q_rise)", "v(q_fall)"], [time, rwl, q_rise, q_fall])


def access_loopback():
    time = numpy.arange(0, 201) * 0.05 * NS
    lbe = ramp_wave(time, 0, [7.0 * NS])
    wbl_rise = pwl(time, [(0, 0.0), (7.2 * NS, 0.0), (8.2 * NS, VDD), (10 * NS, VDD)])
    wbl_fall = pwl(time, [(0, VDD), (7.1 * NS, VDD), (7.7 * NS, 0.0), (10 * NS, 0.0)])
    wbl_held = numpy.full_like(time, VDD)
    return table(["time", "v(lbe)", "v(wbl_rise)", "v(wbl_fall)", "v(wbl_held)"],
                 [time, lbe, wbl_rise, wbl_fall, wbl_held])


def leakage_currents():
    # ngspice signs: a source that delivers current reports it negative.
    time = numpy.arange(0, 11) * US
    core = numpy.full_like(time, -1.0e-6)
    bench = -pwl(time, [(0, 0.0), (4 * US, 0.0), (5 * US, 4.0e-6), (10 * US, 4.0e-6)])
    return table(["time", "i(vdd)", "i(vbench)"], [time, core, bench])


def bits_read():
    # Clean 0xA5C3 at 10 ns, then at 30 ns levels that mostly read 0x0F0F.
    time = numpy.arange(0, 41) * NS
    first = [VDD if (0xA5C3 >> bit) & 1 else 0.0 for bit in range(16)]
    second = [0.0, 1.2, 1.2, 1.2, 0.6, 0.1, 0.0, 0.0, 1.0, 1.2, 1.2, 0.9, 1.2, 0.0, 0.0, 0.0]
    columns = [time]
    for bit in range(16):
        columns.append(pwl(time, [(0, first[bit]), (19.9 * NS, first[bit]),
                                  (20.1 * NS, second[bit]), (40 * NS, second[bit])]))
    return table(["time"] + [f"v(q{bit})" for bit in range(16)], columns)


def bump(time, at, height, width=2 * NS):
    """Triangle of the given height centred on a time."""
    return pwl(time, [(time[0], 0.0), (at - width / 2, 0.0), (at, height), (at + width / 2, 0.0),
                      (time[-1], 0.0)])


def wordline_waves():
    # VDD dips to 0.8 V from 45 to 55 ns; each line's worst excursion is noted beside it.
    time = numpy.arange(0, 201) * 0.5 * NS
    vdd = pwl(time, [(0, VDD), (40 * NS, VDD), (45 * NS, 0.8), (55 * NS, 0.8), (60 * NS, VDD),
                     (100 * NS, VDD)])
    columns = {
        "v(vdd)": vdd,
        "v(xdut.wwl0)": bump(time, 30 * NS, 0.06),          # 0.05 x VDD
        "v(xdut.wwl1)": bump(time, 70 * NS, 0.096),         # 0.08
        "v(xdut.rwl0)": bump(time, 10 * NS, 0.03),          # 0.025
        "v(xdut.rwl1)": bump(time, 90 * NS, 0.024),         # 0.02
        "v(xdut.wwlb0)": vdd - bump(time, 20 * NS, 0.048),  # 0.04
        "v(xdut.wwlb1)": vdd.copy(),                        # follows the dip, 0
        "v(xdut.rwlb0)": vdd - bump(time, 50 * NS, 0.06),   # 0.05 inside the dip
        "v(xdut.rwlb1)": vdd - bump(time, 80 * NS, 0.072),  # 0.06
        "v(xdut.vddp)": VDD - bump(time, 30 * NS, 0.03) - bump(time, 80 * NS, 0.1),
        "v(clk)": ramp_wave(time, 0, [10 * NS, 20 * NS, 30 * NS, 40 * NS, 50 * NS, 60 * NS,
                                      70 * NS, 80 * NS]),
        "v(pd)": ramp_wave(time, 0, [25 * NS, 60 * NS]),
    }
    return table(["time"] + list(columns), [time] + list(columns.values()))


def decode_lines():
    # Rows 0 and 1: a read of row 0 from 0 ns, a write of row 1 from 20 ns, a read of row 1 from 40 ns.
    time = numpy.arange(0, 241) * 0.25 * NS

    def pulse(spans, high=True):
        events = [at * NS for span in spans for at in span]
        return ramp_wave(time, 0 if high else 1, events)

    reads_1 = [(21, 39), (41, 59)]
    columns = {
        "v(xdut.rwl0)": pulse([(1, 19)]),
        "v(xdut.rwlb0)": pulse([(1, 19)], high=False),
        "v(xdut.wwl0)": numpy.zeros_like(time),
        "v(xdut.wwlb0)": numpy.full_like(time, VDD),
        "v(xdut.rwl1)": pulse(reads_1),
        "v(xdut.rwlb1)": pulse(reads_1, high=False),
        "v(xdut.wwl1)": pulse([(29, 36)]),
        "v(xdut.wwlb1)": pulse([(29, 36)], high=False),
    }
    return table(["time"] + list(columns), [time] + list(columns.values()))


def main():
    write("waves_good.txt", good_waves())
    for name, text in garbled_waves().items():
        write(name, text)
    write("crossing_wave.txt", crossing_wave())
    write("access_read.txt", access_read())
    write("access_loopback.txt", access_loopback())
    write("leakage_currents.txt", leakage_currents())
    write("bits_read.txt", bits_read())
    write("wordline_waves.txt", wordline_waves())
    write("decode_lines.txt", decode_lines())


if __name__ == "__main__":
    main()
