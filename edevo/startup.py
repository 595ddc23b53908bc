from edevo import bands
from edevo.cli import elapsed_seconds, figure, run
from edevo.measure import settle, worst
from edevo.wave import MeasureError, edges, label, logic_level, point_file, read_run, run_folder

POINTS = [(band, vtune) for band in (0, 1) for vtune in (0.2, 1.6)]
COLUMNS = ("time", "vdd", "en", "outp", "outn", "xdut.t1p", "xdut.t1n")


def enable_edge(wave):
    t, en = wave["time"], wave["en"]
    level = logic_level(wave)
    if en[0] >= level:
        raise MeasureError("en is high at the start of the record, no enable edge to time from")
    found = edges(t, en, level)
    if [sense for _, sense in found] != [1]:
        raise MeasureError(f"en crosses {level:.2f} V {len(found)} times, one rising edge expected")
    return found[0][0]


def main(argv):
    folder = run_folder(argv)
    t90 = {}
    simulated_ns = 0.0
    for band, vtune in POINTS:
        path = point_file(folder, "startup", band, vtune)
        wave = read_run(path, COLUMNS)
        simulated_ns += wave["time"][-1] * 1e9
        name = f"startup_{bands.NAMES[band]}_{label(vtune)}"

        t_event = enable_edge(wave)
        seconds, final = settle(wave, t_event, wave["time"][-1], band, vtune, name)
        t90[band, vtune] = seconds
        if seconds is not None:
            figure(f"{name}_t90_ns", seconds, 1e9, 2)
            figure(f"{name}_f_ghz", final.freq_hz, 1e-9, 4)
            figure(f"{name}_out_mvppd", final.vppd, 1e3, 1)

    # WORST OF THE FOUR
    figure("t90_ns", worst(t90.values(), pick=max), 1e9, 2)

    elapsed = elapsed_seconds(folder / "run.log")
    if elapsed is not None:
        figure("startup_cpu_s_per_ns", elapsed / simulated_ns, 1.0, 4)
    return 0


if __name__ == "__main__":
    run(main)
