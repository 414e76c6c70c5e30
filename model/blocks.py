import sys
from pathlib import Path

from model.records import read_table
from trim.production import copy_spiceinit, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
OPTIONS = "method=gear reltol=1e-5 gmin=1e-15 abstol=1e-15"
# A run that stops with "timestep too small" at a decision is run once more at reltol 1e-6, as the trim
# ramps are, and fails if that stops too.
RETRY_OPTIONS = "method=gear reltol=1e-6 gmin=1e-15 abstol=1e-15"

# Refresh timing of the macro: CLEAR falls one CLK period before SAMPLE rises.
CLEAR_END = 30.5e-6
SAMPLE_START = 61e-6
EDGE = 2e-6


class BlockRunError(RuntimeError):
    pass


class TimestepError(BlockRunError):
    pass


# DECK PARTS
def supplies(vmems_drive):
    return f"""
* SUPPLIES AND BIAS
vdd vdd 0 {{vdd}}
vmems_source mems_drive 0 {vmems_drive}
rmems mems_drive vmems 1k
cmems vmems 0 1n
ibias ibias 0 {{ibias}}
cibias ibias 0 2p
vref vref_source 0 {{vref}}
rref vref_source vref 100k
cref vref 0 2p

* CLEAR AND SAMPLE
* The DC values, released and sampling, serve the .noise operating point. Transients start from the
* PWL values at time zero, in CLEAR.
vclear clear_source 0 dc 0 pwl(0 {{vdd}} {CLEAR_END} {{vdd}} {CLEAR_END + 100e-9} 0)
rclear clear_source clear 10k
vsample sample_source 0 dc {{vdd}} pwl(0 0 {SAMPLE_START} 0 {SAMPLE_START + 100e-9} {{vdd}})
rsample sample_source sample 10k
xw_clear clear 0 cparasitic c=10f
xw_sample sample 0 cparasitic c=5f
"""


def trim_pins(code):
    lines = ["* TRIM PINS"]
    for bit in range(4):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"vtrim{bit} trim{bit}_source 0 {level}")
        lines.append(f"rtrim{bit} trim{bit}_source trim{bit} 10k")
    return "\n".join(lines) + "\n"


SENSING_CORE = """
* SENSING CORE
xbias ibias itail istage ihyst icas out vdd 0 bias_mirror
xcomp vdiv vg vref itail istage ihyst icas out trip sample vtop vdd 0 comparator
xwells vdiv vref 0 input_wells

* TRIP LOAD
* pin, wire and the harvest gate path of the macro
ctrip trip 0 1p
xw_trip trip 0 cparasitic c=15f
xshift_harvest trip hgate vdd vmems 0 level_shifter
xharvest vmems vstore hgate harvest_switch
xw_hgate hgate 0 cparasitic c=10f
vstore vstore 0 2.0
"""


def comparator_block(vdiv_points):
    """Comparator with its tap and array, VDIV driven through 100 kOhm from a PWL source."""
    points = " ".join(f"{moment:.9g} {level:.9g}" for moment, level in vdiv_points)
    return supplies("{vmems}") + f"""
* VDIV AND VTOP
* The array's VTOP is grounded, so the array loads VDIV as the divider does, and the series switch
* is held off. The comparator's VTOP pin follows VMEMS once SAMPLE has risen.
vdiv div_source 0 pwl({points})
rdiv div_source vdiv 100k
vtop top_source 0 dc {{vmems}} pwl(0 0 {SAMPLE_START} 0 {SAMPLE_START + EDGE} {{vmems}})
rtop top_source vtop 10k
xarray 0 vdiv vg tb0 tb1 tb2 tb3 0 cap_array
xswitches vmems 0 vdiv vg tb0 tb1 tb2 tb3 vmems clear vdd 0 0 0 0 vdd 0 divider_switches
""" + SENSING_CORE


def noise_block():
    """Comparator at the pair's balance with VDIV at VREF, VG held by 100 MOhm at the value it reaches."""
    return supplies("{vmems}") + f"""
* VDIV AND VTOP
* At 0 V through CLEAR, then held at VREF, between the two thresholds. The DC value serves the
* .noise operating point.
vdiv div_source 0 dc {{vref}} pwl(0 0 {SAMPLE_START} 0 {SAMPLE_START + EDGE} {{vref}}) ac 1
rdiv div_source vdiv 100k
vtop top_source 0 dc {{vmems}} pwl(0 0 {SAMPLE_START} 0 {SAMPLE_START + EDGE} {{vmems}})
rtop top_source vtop 10k
xarray 0 vdiv vg tb0 tb1 tb2 tb3 0 cap_array
xswitches vmems 0 vdiv vg tb0 tb1 tb2 tb3 vmems clear vdd 0 0 0 0 vdd 0 divider_switches

* VG OPERATING POINT
* VG has no DC path once CLEAR falls, so the .noise operating point would leave it wherever the pair's
* gate current drives it. A 100 MOhm source holds it at its value 10 ms after SAMPLE, found by a
* transient first. VG reaches both gates, so its own noise is common mode.
.param vg_hold=0
vvg_hold vg_source 0 {{vg_hold}}
rvg_hold vg_source vg 100meg
""" + SENSING_CORE


def divider_block(code, vmems_points):
    """Divider with its switches and the sample level shifter, loaded by the comparator."""
    points = " ".join(f"{moment:.9g} {level:.9g}" for moment, level in vmems_points)
    return supplies(f"pwl({points})") + trim_pins(code) + """
* DIVIDER
xswitches vmems vtop vdiv vg tb0 tb1 tb2 tb3 sgate clear vdd trim0 trim1 trim2 trim3 vdd 0 divider_switches
xarray vtop vdiv vg tb0 tb1 tb2 tb3 0 cap_array
xshift_sample sample sgate vdd vmems 0 level_shifter
xw_sgate sgate 0 cparasitic c=10f
""" + SENSING_CORE


# RUNS
class Blocks:
    def __init__(self, directory, header, netlist):
        self.directory = Path(directory)
        self.header = header
        self.netlist = Path(netlist).resolve()
        self.directory.mkdir(parents=True, exist_ok=True)
        copy_spiceinit(self.directory)

    def transient(self, name, circuit, vectors, stop, max_step, grid):
        """Run one transient of a block and return its record, resampled on a fixed grid."""
        saved = " ".join(f"v({vector})" for vector in vectors)
        control = f"""save {saved}
tran {grid} {stop} 0 {max_step}
* Gear repeats time points at breakpoints, so the record is resampled on a fixed grid.
linearize {saved}
wrdata {{record}} {saved}"""
        try:
            return self.run(name, circuit, control, ["time", *(f"v({vector})" for vector in vectors)], OPTIONS)
        except TimestepError as error:
            print(f"{name}: {error}, run again with {RETRY_OPTIONS}", file=sys.stderr)
            return self.run(name, circuit, control, ["time", *(f"v({vector})" for vector in vectors)], RETRY_OPTIONS)

    def noise(self, name, circuit, start, stop):
        """Input-referred noise spectrum at VDIV from .noise, after a transient that finds VG."""
        control = f"""alter rvg_hold 1e18
save v(vg)
tran 10u {SAMPLE_START + 10e-3 + 50e-6} 0 100u
let vg_found = -1
meas tran vg_found find v(vg) at={SAMPLE_START + 10e-3}
if vg_found < 0
  echo "no VG after the release"
  quit 1
end
alterparam vg_hold = $&vg_found
reset
alter rvg_hold 100meg
* KLU breaks .noise, so the default solver is kept.
noise v(out) vdiv dec 20 {start} {stop}
setplot noise1
wrdata {{record}} inoise_spectrum"""
        return self.run(name, circuit, control, ["frequency", "inoise_spectrum"], OPTIONS)

    def run(self, name, circuit, control, columns, options):
        header = self.directory / f"{name}.header.spice"
        header.write_text(self.header)
        record = self.directory / f"{name}.txt"
        record.unlink(missing_ok=True)
        deck = self.directory / f"{name}.sp"
        deck.write_text(f"""* model block run {name}
.include {header}
.include {self.netlist}
.include {ROOT}/cells/input_wells.spice
.options {options}
{circuit}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control.format(record=record)}
.endc
.end
""")
        log = self.directory / f"{name}.log"
        returncode, text = run_ngspice(deck, log)
        if returncode != 0 and "Timestep too small" in text:
            raise TimestepError(f"timestep too small in {deck}")
        if returncode != 0 or not record.exists():
            raise BlockRunError(f"ngspice failed on {deck} (exit {returncode}); see {log}")
        return read_table(record, columns)
