import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from trim.code import pick_code
from trim.record import RecordError, first_trip, read_record, release_point, trip_point

TARGET = 3.0
SEARCH_CODES = (8, 12)
SLOPE = 5.0  # V/s at VMEMS
RAMP_START = 2.75
RAMP_TOP = 3.3
REFRESH_END = 0.5e-3  # IDLE from 202.5 us in the trim ramp's CLK pattern
ROOT = Path(__file__).resolve().parent.parent
OPTIONS = "method=gear reltol=1e-5 gmin=1e-15 abstol=1e-15"
# ngspice stops now and then with "timestep too small" at a TRIP edge, on one sample and not on its
# neighbours. Such a ramp is run once more with a tighter reltol, and fails if that stops too.
RETRY_OPTIONS = "method=gear reltol=1e-6 gmin=1e-15 abstol=1e-15"
# The whole macro's operating point fails now and then (gmin and source stepping give up), on one mismatch
# sample and not on its neighbours, with the gate tap floating between CX and CY. Each start below gives the
# reset state (CLEAR grounds VDIV and VG) in another way, and the next one is tried when the first time point
# can't be found.
STARTS = ("", ".ic v(xdut.vg)=0", ".nodeset v(xdut.vdiv)=0 v(xdut.vg)=0", ".ic v(xdut.vdiv)=0 v(xdut.vg)=0")
TYPICAL = {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt"}


class TrimFailure(RuntimeError):
    pass


class TimestepFailure(TrimFailure):
    pass


class OperatingPointFailure(TimestepFailure):
    pass


def copy_spiceinit(directory):
    """The kit's .spiceinit beside the decks of a folder, which ngspice needs to load the kit's models."""
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", directory)


def run_ngspice(deck, log):
    """Run a deck in its own folder, its output into log; return the exit code and the log's text."""
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                stderr=subprocess.STDOUT, env={**os.environ, "PDK": "ihp-sg13g2"})
    return result.returncode, log.read_text(errors="replace")


def typical_header(text):
    """The corner's header with typical model sections, 27 C and 1.2 V, keeping its seed."""
    def section(match):
        kind = match.group(2).split("_")[0]
        mismatch = "_mismatch" if match.group(2).endswith("_mismatch") and kind != "dio" else ""
        return f"{match.group(1)} {TYPICAL[kind]}{mismatch}"
    text, count = re.subn(r"^(\.lib \S+)\s+((?:mos|res|cap|hbt|dio)_\w+)\s*$", section, text, flags=re.M)
    if count == 0:
        raise TrimFailure("the header names no model section")
    text, temps = re.subn(r"^\.temp .*$", ".temp 27", text, flags=re.M)
    text, supplies = re.subn(r"^\.param vdd=.*$", ".param vdd=1.2", text, flags=re.M)
    if temps != 1 or supplies != 1:
        raise TrimFailure("the header has no single .temp and .param vdd line")
    return text


class Bench:
    def __init__(self, directory, header, netlist):
        self.directory = Path(directory)
        self.header = header
        self.netlist = Path(netlist).resolve()
        self.directory.mkdir(parents=True, exist_ok=True)
        copy_spiceinit(self.directory)

    def ramp(self, name, code, v_refresh, t_hold, v_peak, v_end=None):
        """Run one ramp of VMEMS at a trim code and return its record."""
        for start in STARTS:
            try:
                return self.run_ramp(name, code, v_refresh, t_hold, v_peak, v_end, OPTIONS, start)
            except OperatingPointFailure as failure:
                print(f"{name}: {failure} from start '{start}'", file=sys.stderr)
            except TimestepFailure as failure:
                print(f"{name}: {failure}, run again with {RETRY_OPTIONS}", file=sys.stderr)
                return self.run_ramp(name, code, v_refresh, t_hold, v_peak, v_end, RETRY_OPTIONS, start)
        raise TrimFailure(f"{name}: no operating point from any start")

    def run_ramp(self, name, code, v_refresh, t_hold, v_peak, v_end, options, start):
        v_end = v_peak if v_end is None else v_end
        header = self.directory / f"{name}.header.spice"
        header.write_text(self.header)
        record = self.directory / f"{name}.txt"
        record.unlink(missing_ok=True)
        deck = self.directory / f"{name}.sp"
        deck.write_text(f"""* trim ramp {name}
.include {header}
.include {self.netlist}
.include {ROOT}/cells/henmark_trip.spice
.include {ROOT}/cells/input_wells.spice
.include {ROOT}/benches/harness.inc
.param code={code} vstore_start=2.0
.param v_refresh={v_refresh} t_hold={t_hold} v_start={RAMP_START} v_peak={v_peak} v_end={v_end} slope={SLOPE}
.include {ROOT}/benches/trim_ramp.inc
{start}
.options {options}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vmems) v(trip) v(xdut.vdiv)
tran 20u {t_hold + 1e-3 + (v_peak - RAMP_START + abs(v_peak - v_end)) / SLOPE} 0 50u
* Gear repeats time points at breakpoints, so the record is resampled on the 20 us grid.
linearize v(vmems) v(trip) v(xdut.vdiv)
wrdata {record} v(vmems) v(trip) v(xdut.vdiv)
.endc
.end
""")
        log = self.directory / f"{name}.log"
        returncode, text = run_ngspice(deck, log)
        if returncode != 0 and "Timestep too small; initial timepoint" in text:
            raise OperatingPointFailure(f"no operating point in {deck}")
        if returncode != 0 and "Timestep too small" in text:
            raise TimestepFailure(f"timestep too small in {deck}")
        if returncode != 0 or not record.exists():
            raise TrimFailure(f"ngspice failed on {deck} (exit {returncode}); see {log}")
        return read_record(record)

    def search(self, vdd):
        """Production trim: a ramp at each search code, then the code nearest the target."""
        trips = {}
        for code in SEARCH_CODES:
            record = self.ramp(f"search_{code}", code, RAMP_START, 1e-3, RAMP_TOP)
            trips[code] = trip_point(record, vdd, after=1e-3)
        code, step = pick_code(trips, TARGET)
        return code, trips, step


def mismatch_sample(bench, vdd):
    code, trips, step = bench.search(vdd)
    predicted = trips[SEARCH_CODES[0]] + step * (code - SEARCH_CODES[0])
    record = bench.ramp("final", code, RAMP_START, 1e-3, predicted + 0.08, RAMP_START)
    rise = trip_point(record, vdd, after=1e-3)
    fall = release_point(record, vdd, after=1e-3)
    vdiv = {"rise": None, "fall": None}
    vdiv_record = read_record(bench.directory / "final.txt", vmems="v(xdut.vdiv)")
    vdiv["rise"] = trip_point(vdiv_record, vdd, after=1e-3)
    vdiv["fall"] = release_point(vdiv_record, vdd, after=1e-3)
    return {
        "code": code,
        "offset_mv": (trips[SEARCH_CODES[0]] - TARGET) * 1e3,
        "trip_error_mv": (rise - TARGET) * 1e3,
        "release_v": fall,
        "hysteresis_mv": (vdiv["rise"] - vdiv["fall"]) * 1e3,
        "step_mv": step * 1e3,
    }


def corner_trip(bench, typical_bench, vdd):
    """Code from the nominal die at typical, then held at the corner through each refresh case.

    Droop can take VDIV over the threshold during the hold, so the first TRIP rise after the
    refresh counts, at the held level or on the ramp.
    """
    code, trips, step = typical_bench.search(1.2)
    cases = {"refresh_2v0": 2.0, "refresh_1v5": 1.5, "refresh_2v85": 2.85}
    errors = {}
    for name, level in cases.items():
        record = bench.ramp(name, code, level, 0.1, RAMP_TOP)
        errors[name] = (first_trip(record, vdd, after=REFRESH_END) - TARGET) * 1e3
    worst = max(errors, key=lambda name: abs(errors[name]))
    return code, errors, worst


def main(argv):
    if len(argv) != 2 or argv[1] not in ("mc", "corner"):
        print("usage: python3 -m trim.production mc|corner", file=sys.stderr)
        return 2
    directory = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        if argv[1] == "mc":
            result = mismatch_sample(Bench(directory, header, netlist), vdd)
            for name in ("code", "offset_mv", "trip_error_mv", "hysteresis_mv", "step_mv"):
                print(f"{name} = {result[name]:.4g}")
        else:
            typical = Bench(directory / "typical", typical_header(header), netlist)
            code, errors, worst = corner_trip(Bench(directory, header, netlist), typical, vdd)
            print(f"code = {code}")
            for name, error in errors.items():
                print(f"{name}_mv = {error:.4g}")
            print(f"trip_error_mv = {errors[worst]:.4g}")
    except (TrimFailure, RecordError, ValueError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
