import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from trim.production import copy_spiceinit, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CODES = (7, 8, 9)  # around the nominal die's code
CLOCKS = {"stopped": 0, "running": 1}  # clk_free of benches/quiescent.inc
OPTIONS = "method=gear reltol=1e-5 gmin=1e-15 abstol=1e-15"
POWER_LINE = re.compile(r"^power = (.*)$", re.M)


class QuiescentError(Exception):
    pass


def deck_text(header, netlist, code, clock):
    """One 100 ms period at one trim code, with CLK stopped outside the refresh or running throughout."""
    # With CLK running, 3277 periods each cut the time step to the 2 ns edge and let it grow back, about 134
    # time points a period. KLU takes about 40 % off each of them. Looser tolerances made the flip-flops skip
    # or repeat states at their edges. The stopped runs keep the default solver.
    solver = " klu" if clock == "running" else ""
    return f"""* quiescent, code {code}, CLK {clock}
.include {header}
.include {netlist}
.include {ROOT}/cells/henmark_trip.spice
.include {ROOT}/cells/input_wells.spice
.include {ROOT}/benches/harness.inc
.param code={code} clk_free={CLOCKS[clock]}
.include {ROOT}/benches/quiescent.inc
.options {OPTIONS}{solver}
.csparam vdd_value={{vdd}}
.csparam vmems_value={{vmems}}
.csparam vref_value={{vref}}
.csparam period_value={{period}}
.control
set num_threads=1
save i(vdd) i(vmems_meter) i(vstore_meter) i(vref) v(clk) v(xdut.clear) v(xdut.sample)
tran 50u 101m 0 200u

* SEQUENCE
* The request must have run the sequence once, with CLEAR high for one period and SAMPLE low for three, and
* a running CLK must have run to the end.
let half_vdd = 0.5*vdd_value
let clk_edges = {-1 if clock == "running" else 0}
let clear_area = -1
let open_area = -1
{"meas tran clk_edges when v(clk)=$&half_vdd rise=3000" if clock == "running" else "* CLK stopped"}
meas tran clear_area integ v(xdut.clear) from=1m to=101m
let sample_low = vdd_value - v(xdut.sample)
meas tran open_area integ sample_low from=1m to=101m
if clk_edges < 0 | clear_area < 0 | open_area < 0
  echo "quiescent: a CLK or sequence measure is missing"
  quit 1
end
let clear_periods = clear_area/(vdd_value*period_value)
let open_periods = open_area/(vdd_value*period_value)
if abs(clear_periods - 1) gt 0.1 | abs(open_periods - 3) gt 0.1
  echo "quiescent: CLEAR was high $&clear_periods periods and SAMPLE low $&open_periods"
  quit 1
end

* POWER
meas tran i_vdd avg i(vdd) from=1m to=101m
meas tran i_mems avg i(vmems_meter) from=1m to=101m
meas tran i_store avg i(vstore_meter) from=1m to=101m
meas tran i_ref avg i(vref) from=1m to=101m
let power = 1e9*(vmems_value*(i_mems + i_store) - vdd_value*i_vdd - vref_value*i_ref)
echo "power = $&power"
quit
.endc
.end
"""


def read_power(text, name):
    """The power in nW that one run printed."""
    found = POWER_LINE.findall(text)
    if len(found) != 1:
        raise QuiescentError(f"{name}: expected one 'power = ' line, found {len(found)}")
    try:
        power = float(found[0])
    except ValueError:
        raise QuiescentError(f"{name}: cannot read power '{found[0].strip()}'") from None
    if not math.isfinite(power) or power <= 0:
        raise QuiescentError(f"{name}: power {power} nW is not a draw")
    return power


def worst(powers):
    """Name and value of the largest power."""
    if not powers:
        raise QuiescentError("no power to judge")
    name = max(powers, key=powers.get)
    return name, powers[name]


def run_case(directory, header, netlist, code, clock):
    name = f"{clock}_code{code}"
    deck = directory / f"{name}.sp"
    deck.write_text(deck_text(header, netlist, code, clock))
    returncode, text = run_ngspice(deck, directory / f"{name}.log")
    if returncode != 0:
        raise QuiescentError(f"ngspice failed on {deck} (exit {returncode})")
    return name, read_power(text, name)


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    copy_spiceinit(directory)
    cases = [(code, clock) for clock in CLOCKS for code in CODES]

    # A running case takes 15 to 20 minutes, so all six cases run side by side, one ngspice thread each.
    try:
        with ThreadPoolExecutor(len(cases)) as pool:
            powers = dict(pool.map(lambda case: run_case(directory, header, netlist, *case), cases))
        for clock in CLOCKS:
            for code in CODES:
                print(f"power_{clock}_code{code} = {powers[f'{clock}_code{code}']:.6g}")
            print(f"power_{clock}_nw = {worst({n: p for n, p in powers.items() if n.startswith(clock)})[1]:.6g}")
        print(f"power_nw = {worst(powers)[1]:.6g}")
    except QuiescentError as error:
        print(f"quiescent: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
