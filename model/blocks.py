"""Block simulations at the corner"""

import re
from dataclasses import dataclass

import numpy as np

from . import ModelError, spice
from .noise import Spectrum

SWEEP = "dec 20 1 1g"
WRITE = "set wr_singlescale\nset wr_vecnames"

# The front end in the gain-51 environment of its loop bench: the thermopile as 10 kOhm floating
# on VCM, VCM through 1 kOhm with 100 nF, 150 fF on each pad, and the integrator, discharge block
# and comparator as its load and bias. The integrator is held in reset, so that VG is a virtual
# ground at DC as well.
FRONT_END = """
vsupply vdd 0 {{vdd}}

* thermopile, reference and VCM
vcm_src vcm_src 0 0.6
rcm vcm_src vcm 1k
ccm vcm 0 100n
vth vth_p vcm dc 0 ac 1
rth vth_p vin 10k{thermopile}
vrs vref_p vcm dc 2m
rref vref_p vref 100
cpad_in vin 0 150f
cpad_ref vref 0 150f
cpad_cm vcm 0 150f
xprot vin vref vcm vq vdd 0 inprot

* front end at gain 51, input selected
xfe vin vref vcm out chop sel_in sel_ref g13 ibias vq vdd 0 frontend

* load and biases
iref 0 iref dc 5u
xint out vg vo vcmi vcms phs phb chop rst shrt ib_int vdd 0 integrator
xdis iref vg idis_on shrt vcmi vcms ibias ib_int ib_cmp vdd 0 discharge
xcmp vo vg win vdd ib_cmp dout idis_on vdd 0 comparator
cdout dout 0 2p

* controls held for one half, through 1 kOhm
vchop_src chop_s 0 {chop}
rchop chop_s chop 1k
vphs_src phs_s 0 {chop}
rphs phs_s phs 1k
vphb_src phb_s 0 {bias}
rphb phb_s phb 1k
vsel_in_src sel_in_s 0 {{vdd}}
rsel_in sel_in_s sel_in 1k
vsel_ref_src sel_ref_s 0 0
rsel_ref sel_ref_s sel_ref 1k
vg13_src g13_s 0 0
rg13 g13_s g13 1k
vrst_src rst_s 0 {{vdd}}
rrst rst_s rst 1k
vshrt_src shrt_s 0 0
rshrt shrt_s shrt 1k
vwin_src win_s 0 0
rwin win_s win 1k

.options method=gear
.control
set num_threads=1
op
noise v(out) vth {sweep}
setplot noise1
{write}
wrdata {name}.txt onoise_spectrum inoise_spectrum
.endc
"""

# The discharge block with its real bias and the sink switched to IDIS, which sits on VCMI
# through a sense source as it would on the virtual ground. The current-controlled source turns
# the sink's noise current into a voltage, 1 V per A.
DISCHARGE = """
vsupply vdd 0 {vdd}
iref 0 iref dc 5u ac 1
vidis_on idis_on 0 {vdd}
vshrt shrt 0 0

* bias consumers, diode-connected NMOS
xload_fe ib_fe ib_fe 0 0 sg13_lv_nmos w=8u l=2u ng=2
xload_int ib_int ib_int 0 0 sg13_lv_nmos w=4u l=2u ng=2
xload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=8u l=2u ng=2

xdis iref idis idis_on shrt vcmi vcms ib_fe ib_int ib_cmp vdd 0 discharge
vsense vcmi idis dc 0
hsense sink_current 0 vsense 1

.control
set num_threads=1
op
let idis = i(vsense)
let vcms = v(vcms)
let vcmi = v(vcmi)
set wr_singlescale
set wr_vecnames
wrdata discharge_op.txt idis vcms vcmi
noise v(sink_current) iref {sweep}
setplot noise1
wrdata discharge_noise.txt onoise_spectrum
.endc
"""

# The comparator with its real bias, VO driven from VCMI by a source. The trip is the input at
# which the first squaring inverter crosses half the supply, found by a sweep, and the noise is
# taken at the inverter stage's output there.
COMPARATOR = """
vsupply vdd 0 {vdd}
iref 0 iref dc 5u
vidis_on idis_on_s 0 0
vshrt shrt 0 0
xload_fe ib_fe ib_fe 0 0 sg13_lv_nmos w=8u l=2u ng=2
xload_int ib_int ib_int 0 0 sg13_lv_nmos w=4u l=2u ng=2
xdis iref idis_n idis_on_s shrt vcmi vcms ib_fe ib_int ib_cmp vdd 0 discharge
vpark idis_n vcms dc 0

vdrive vo vcmi dc 0 ac 1
vwin win 0 0
vrst rst_n 0 {vdd}
xcmp vo vcmi win rst_n ib_cmp dout idis_on vdd 0 comparator
cdout dout 0 2p

.control
set num_threads=1
dc vdrive -3m 3m 2u
meas dc trip find v-sweep when v(xcmp.sq1)={threshold} cross=1
alter vdrive dc = trip
op
let trip_input = v(vo) - v(vcmi)
let stage = v(xcmp.stage3)
let squared = v(xcmp.sq1)
set wr_singlescale
set wr_vecnames
wrdata comparator_op.txt trip_input stage squared
noise v(xcmp.stage3) vdrive {sweep}
setplot noise1
wrdata comparator_noise.txt onoise_spectrum inoise_spectrum
.endc
"""

# integrator capacitors, from its netlist lines
CAPACITORS = ("xcs", "xcp", "xci1", "xci2")


@dataclass(frozen=True)
class FrontEnd:
    source: Spectrum
    bias: Spectrum
    thermopile: Spectrum
    gain: float


def front_end(corner):
    """Output spectra in the source half (without the thermopile) and the bias half, and the thermopile's share."""
    runs = {
        "fe_source": dict(chop="{vdd}", bias="0", thermopile=""),
        "fe_source_quiet": dict(chop="{vdd}", bias="0", thermopile=" noisy=0"),
        "fe_bias_quiet": dict(chop="0", bias="{vdd}", thermopile=" noisy=0"),
    }
    tables = {}
    for name, settings in runs.items():
        body = FRONT_END.format(name=name, sweep=SWEEP, write=WRITE, **settings)
        spice.run(corner, name, body, f"Front-end noise, {name.replace('_', ' ')}")
        tables[name] = spice.read_spectrum(corner.folder / f"{name}.txt", ("onoise_spectrum", "inoise_spectrum"))

    noisy, quiet, bias = tables["fe_source"], tables["fe_source_quiet"], tables["fe_bias_quiet"]
    frequency = quiet["scale"]
    if not (np.array_equal(frequency, noisy["scale"]) and np.array_equal(frequency, bias["scale"])):
        raise ModelError("the front-end noise runs have different frequency grids")

    # gain from the thermopile to OUT, above the VCM pole and far below the loop's bandwidth
    transfer = quiet["onoise_spectrum"] / quiet["inoise_spectrum"]
    gain = float(np.interp(np.log(30e3), np.log(frequency), transfer))

    # Far above the loop's band the two runs differ only by rounding, so a small negative rest is cleared.
    source = quiet["onoise_spectrum"] ** 2
    thermopile = noisy["onoise_spectrum"] ** 2 - source
    if np.any(thermopile < -1e-3 * source):
        raise ModelError("the front end is noisier without the thermopile's noise than with it")
    thermopile = np.maximum(thermopile, 0.0)
    return FrontEnd(Spectrum(frequency, source), Spectrum(frequency, bias["onoise_spectrum"] ** 2),
                    Spectrum(frequency, thermopile), gain)


@dataclass(frozen=True)
class Discharge:
    idis: float
    vcms: float
    noise: Spectrum


def discharge(corner):
    spice.run(corner, "discharge", DISCHARGE.format(vdd="{vdd}", sweep=SWEEP), "Discharge sink noise")
    values = spice.read_table(corner.folder / "discharge_op.txt", ["idis", "vcms"])
    spectrum = spice.read_spectrum(corner.folder / "discharge_noise.txt")
    return Discharge(float(values["idis"][0]), float(values["vcms"][0]),
                     Spectrum(spectrum["scale"], spectrum["onoise_spectrum"] ** 2))


@dataclass(frozen=True)
class Comparator:
    trip_input: float
    gain: float
    noise: Spectrum


def comparator(corner):
    """VO-referred noise of the comparator at its trip, filtered by its own response.

    The noise at the inverter stage is divided by the DC gain from VO, not by the gain at each
    frequency, because the inverter stage's bandwidth is what limits the noise that moves a trip.
    """
    body = COMPARATOR.format(vdd="{vdd}", sweep=SWEEP, threshold=f"{corner.vdd / 2:.6g}")
    spice.run(corner, "comparator", body, "Comparator noise at the trip")
    values = spice.read_table(corner.folder / "comparator_op.txt", ["trip_input", "squared"])
    squared = float(values["squared"][0])
    if not 0.2 * corner.vdd < squared < 0.8 * corner.vdd:
        raise ModelError(f"the comparator is not at its trip: the squaring inverter sits at {squared:.3f} V")
    spectrum = spice.read_spectrum(corner.folder / "comparator_noise.txt", ("onoise_spectrum", "inoise_spectrum"))
    gain = float(spectrum["onoise_spectrum"][0] / spectrum["inoise_spectrum"][0])
    return Comparator(float(values["trip_input"][0]), gain,
                      Spectrum(spectrum["scale"], (spectrum["onoise_spectrum"] / gain) ** 2))


def netlist_capacitors(netlist, cell="integrator", names=CAPACITORS):
    """The cap_cmim lines of the named instances in one subcircuit of the netlist."""
    try:
        text = netlist.read_text()
    except OSError as error:
        raise ModelError(f"can't read the netlist: {error}") from None
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", text)
    if not match:
        raise ModelError(f"the netlist holds no subcircuit {cell}")
    found = {}
    for line in match[1].splitlines():
        words = line.split()
        if words and words[0].lower() in names:
            sizes = dict(re.findall(r"(\w+)=(\S+)", line))
            if "cap_cmim" not in [word.lower() for word in words] or not {"w", "l"} <= sizes.keys():
                raise ModelError(f"{cell}: {words[0]} is not a cap_cmim with w and l")
            found[words[0].lower()] = f"w={sizes['w']} l={sizes['l']}"
    absent = [name for name in names if name not in found]
    if absent:
        raise ModelError(f"{cell} has no capacitor {', '.join(absent)}")
    return found


def capacitors(corner):
    """Capacitance of the integrator's Cs, Cp and Cint at the corner, from an AC run of each MIM."""
    sizes = netlist_capacitors(corner.netlist)
    lines = []
    for name, size in sizes.items():
        lines += [f"v_{name} n_{name} 0 dc 0 ac 1", f"{name} n_{name} 0 cap_cmim {size}"]
    capacitance = " ".join(f"c_{name}" for name in sizes)
    lets = "\n".join(f"let c_{name} = abs(imag(i(v_{name}))) / (2 * pi * 1e6)" for name in sizes)
    body = "\n".join(lines) + f"""

.control
set num_threads=1
ac lin 1 1meg 1meg
{lets}
{WRITE}
wrdata capacitors.txt {capacitance}
.endc
"""
    spice.run(corner, "capacitors", body, "Integrator capacitors")
    table = spice.read_table(corner.folder / "capacitors.txt", [f"c_{name}" for name in sizes])
    values = {name: float(table[f"c_{name}"][0]) for name in sizes}
    return {"cs": values["xcs"], "cp": values["xcp"], "cint": values["xci1"] + values["xci2"]}
