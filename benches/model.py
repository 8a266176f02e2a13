#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py   delay model fitted at the corner, checked on transistors
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
import time

import numpy

from sokbias import delays

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WIRES = os.path.join(ROOT, "row", "sokbias_wires.spice")
DSETS = (0, 1, 2, 3)

# bench photodiode and light step, as in the mismatch bench
LIT = 100e-9
DARK = 0.5e-9
C_PD = 50e-15
EDGE = 10e-9
T_ON = 5e-6

# maximum step of every transient: the sign-off's 20 ns, or the bench
# parameter tmax where a run sets it (the stand-in's --at tmax=5n)
TMAX = os.environ.get("SIGNOFF_TMAX") or "20n"


class BenchError(Exception):
    pass


# The light stays on as long as in the mismatch bench, and the run ends
# about twice the nominal fall delay after light-off.
def light_times(dset):
    t_off = T_ON + 3e-6 + 3e-6 * (dset + 1)
    t_end = t_off + 2e-6 * (dset + 1) + 2e-6
    return t_off, t_end


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(name + " is not set")
    return value


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

class Spice:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist

    def run(self, name, body, control):
        deck = "%s\n.include %s\n.include %s\n%s\n.control\nset num_threads=1\n%s\n.endc\n.end\n" % (
            "model bench " + name, self.header, self.netlist, body, control)
        path = os.path.join(self.folder, name + ".sp")
        with open(path, "w") as f:
            f.write(deck)
        result = subprocess.run(["ngspice", "-b", path], cwd=self.folder,
                                capture_output=True, text=True)
        text = result.stdout + result.stderr
        with open(os.path.join(self.folder, name + ".log"), "w") as f:
            f.write(text)
        if result.returncode != 0:
            raise BenchError("%s: ngspice exited with %d, see %s.log" % (name, result.returncode, name))
        if re.search(r"^\s*error|timestep too small|singular matrix", text, re.I | re.M):
            raise BenchError("%s: ngspice reported an error, see %s.log" % (name, name))
        return text

    def table(self, name):
        """Columns of a wrdata file, one x column kept."""
        path = os.path.join(self.folder, name)
        if not os.path.isfile(path):
            raise BenchError(name + " was not written")
        data = numpy.loadtxt(path, ndmin=2)
        if data.shape[0] < 2:
            raise BenchError(name + " holds fewer than two points")
        return data[:, 0], data[:, 1::2]


def values(text, key):
    """Lines 'key a b c ...' printed by echo, as float rows."""
    rows = []
    for match in re.finditer(r"^%s\s+(.*)$" % key, text, re.M):
        try:
            rows.append([float(word) for word in match.group(1).split()])
        except ValueError as error:
            raise BenchError("unreadable line '%s': %s" % (match.group(0), error))
    return rows


# ------------------------------------------------------------------------------
# Row fixture: pins, reference, master, wires and 17 pixel bias loads
# ------------------------------------------------------------------------------
# Every pin holds its level from t = 0, a low pin at 1 mV behind 1 kOhm, as in
# the row benches. Leg 0 feeds the pixel of the slice through ammeters.

def dset_level(dset, bit):
    return "{vdd}" if (dset >> bit) & 1 else "1m"


def fixture(dset):
    legs = range(17)
    ps = " ".join("ps%d" % k for k in legs)
    pl = " ".join("pl%d" % k for k in legs)
    nl = " ".join("nl%d" % k for k in legs)
    fp = " ".join("fp%d" % k for k in legs)
    lines = [
        ".include %s" % WIRES,
        "Vdd      vdd      0        {vdd}",
        "Vtrim3   trim3_s  0        {vdd}",
        "Vlow     low_s    0        1m",
        "Rtrim3   trim3_s  trim3    1k",
        "Rtrim2   low_s    trim2    1k",
        "Rtrim1   low_s    trim1    1k",
        "Rtrim0   low_s    trim0    1k",
        "Vdset1   dset1_s  0        %s" % dset_level(dset, 1),
        "Vdset0   dset0_s  0        %s" % dset_level(dset, 0),
        "Rdset1   dset1_s  dset1    1k",
        "Rdset0   dset0_s  dset0    1k",
        "Rinj_en  low_s    inj_en   1k",
    ]
    for pin in ("trim3", "trim2", "trim1", "trim0", "dset1", "dset0", "inj_en"):
        lines.append("Cpad_%-6s %-8s 0  0.5p" % (pin, pin))
    lines += [
        "Xref     vdd 0 trim3 trim2 trim1 trim0 iout vbp vbpc sokbias_ref",
        "Vmeter   iout     iin      0",
        "Xmaster  vdd 0 iin dset1 dset0 inj_en %s %s %s vbpi sokbias_master" % (ps, pl, nl),
        "Xwires   0 iin vbp vbpc vbpi %s %s %s %s sokbias_wires" % (ps, pl, nl, fp),
        "Vaps     vps      ps0      0",
        "Vapl     vpl      pl0      0",
        "Vanl     nl0      vn       0",
        "Xpb0     vdd 0 vps vpl vn sokbias_pixbias",
    ]
    for k in legs[1:]:
        lines.append("Xpb%-5d vdd 0 ps%d pl%d nl%d sokbias_pixbias" % (k, k, k, k))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Leg currents
# ------------------------------------------------------------------------------

def bias(spice, vdd):
    legs = {}
    for dset in DSETS:
        text = spice.run("bias_dset%d" % dset, fixture(dset) + "\n.save all",
                         "op\n"
                         "let iref = i(vmeter)\n"
                         "let vsg_ps = v(vdd) - v(vps)\n"
                         "let vsg_pl = v(vdd) - v(vpl)\n"
                         "let vgs_n = v(vn)\n"
                         'echo "legs $&iref $&vaps#branch $&vapl#branch $&vanl#branch '
                         '$&vsg_ps $&vsg_pl $&vgs_n"')
        rows = values(text, "legs")
        if len(rows) != 1 or len(rows[0]) != 7:
            raise BenchError("bias_dset%d: no operating point, see its log" % dset)
        iref, i_ps, i_pl, i_n, vsg_ps, vsg_pl, vgs_n = rows[0]
        if not 0.5e-6 < iref < 2e-6 or min(i_ps, i_pl, i_n) <= 0:
            raise BenchError("bias_dset%d: reference off or legs reversed (iref %.3g A)" % (dset, iref))
        legs[dset] = dict(iref=iref, i_ps=i_ps, i_pl=i_pl, i_n=i_n,
                          v_sg_ps=vsg_ps, v_sg_pl=vsg_pl, v_gs_n=vgs_n)
    return legs


# ------------------------------------------------------------------------------
# Pixel block runs
# ------------------------------------------------------------------------------
# Schematic pixel and pixbias, the legs stood in by sources at the currents
# of the fixture. Held internal nodes (xlaw.f, ...) take a source each.

BIAS_BLOCK = """
Vdd      vdd      0        {vdd}
Xpb      vdd 0 vps vpl vn sokbias_pixbias
Ips      vps      0        %(i_ps).6g
Ipl      vpl      0        %(i_pl).6g
In       vdd      vn       %(i_n).6g
Cps      vps      0        100f
Cpl      vpl      0        100f
Cn       vn       0        100f
"""

# photodiode load law, mirror ratios and the gate load on PD, loads off
LAW_BLOCK = BIAS_BLOCK + """
Xlaw     vdd 0 pdlaw vdd vdd vn fplaw fplaw dirlaw sokbias_pixel
Vpdlaw   pdlaw    0        0.3
Vflaw    xlaw.f   0        %(half).6g
Vfplaw   fplaw    0        %(half).6g

Xac      vdd 0 pdac vdd vdd vn fpac fpac dirac sokbias_pixel
Iac      0 pdac            dc 30n ac 1
Vfac     xac.f    0        0
Vfpac    fpac     0        0
"""

LAW_CONTROL = """
save all %(ids_m1)s %(ids_m2)s %(ids_m3)s %(ids_m4)s
dc Vpdlaw 0.05 0.9 5m
wrdata law.txt i(vpdlaw)
dc Vflaw 0 %(vdd).6g 10m Vpdlaw 0.02 0.4 0.02
wrdata stage.txt %(ids_m2)s %(ids_m1)s %(ids_m3)s %(ids_m4)s v(pdlaw)
foreach level 0.5e-9 1e-9 2e-9 5e-9 1e-8 2e-8 5e-8 1e-7 1.5e-7
  alter Iac dc = $level
  ac lin 1 1meg 1meg
  let c_pd_gate = imag(1/v(pdac))/(2*pi*1e6)
  echo "cpd $level $&c_pd_gate"
end
"""

# loads, R switch and inverter trips at the legs of one setting
LOAD_BLOCK = BIAS_BLOCK + """
Xload    vdd 0 0 vps vpl vn fpload fpload dirload sokbias_pixel
Vfload   xload.f  0        %(half).6g
Vfpload  fpload   0        0
Vrload   xload.r  0        %(half).6g

Xsw      vdd 0 0 vps vpl vn fpsw fpsw dirsw sokbias_pixel
Vrsw     xsw.r    0        %(half).6g
Vfpbsw   xsw.fpb  0        0

Xinv     vdd 0 0 vps vpl vn fpinv fpinv dirinv sokbias_pixel
Vfinv    xinv.f   0        0
Vfpinv   fpinv    0        0
Vrinv    xinv.r   0        0
"""

LOAD_CONTROL = """
dc Vfload 0 %(vdd).6g 10m
wrdata load_f.txt i(vfload)
dc Vfpload 0 %(vdd).6g 10m
wrdata load_fp.txt i(vfpload)
dc Vrload 0 %(vdd).6g 10m
wrdata load_r.txt i(vrload)
dc Vfpbsw 0 %(vdd).6g 5m
wrdata switch.txt i(vrsw)
dc Vfinv 0 %(vdd).6g 5m
wrdata trip_f.txt v(xinv.fb)
dc Vfpinv 0 %(vdd).6g 5m
wrdata trip_fp.txt v(xinv.fpb)
dc Vrinv 0 %(vdd).6g 5m
wrdata trip_r.txt v(xinv.rb)
"""

# the copy of a neighbour's FPN input that the row puts on FP0 (row/sokbias_row.spice)
FP0_COPY = """XdumIP   fpd0b  %(fp)s  vdd    vdd  sg13_lv_pmos w=0.6u  l=1u  ng=1 m=1
XdumIN   fpd0b  %(fp)s  fpd0s  0    sg13_lv_nmos w=0.15u l=1u  ng=1 m=1
XdumIS   fpd0s  vn     0      0    sg13_lv_nmos w=0.6u  l=15u ng=1 m=1
XdumAP   fpd0i  fpd0b  vdd    vdd  sg13_lv_pmos w=0.3u  l=1u  ng=1 m=1
XdumAN   fpd0i  fpd0b  0      0    sg13_lv_nmos w=0.15u l=1u  ng=1 m=1
XdumBP   vdd    fpd0i  vdd    vdd  sg13_lv_pmos w=0.3u  l=2u  ng=1 m=2
XdumBN   0      fpd0i  0      0    sg13_lv_nmos w=0.15u l=2u  ng=1 m=2"""

# node capacitances: stages switched off at t_cap, then a test current into
# each node. FP carries what it carries in the slice: the FPN input tied to
# it, the row's copy of a neighbour's FPN input on pixel 0 and its wire.
RAMP_BLOCK = BIAS_BLOCK + """
Xcap     vdd 0 pdcap vdd vdd vn fpcap fpcap dircap sokbias_pixel
""" + FP0_COPY % {"fp": "fpcap"} + """
Cfpwire  fpcap    0        6f
Vpdcap   pdcap    0        pwl(0 0.9 %(t_cap).6g 0.9 %(t_cap_end).6g 0)
Itestf   0 xcap.f          pwl(0 0 %(t_cap).6g 0 %(t_cap_end).6g %(i_ps).6g)
Itestfp  0 fpcap           pwl(0 0 %(t_cap).6g 0 %(t_cap_end).6g %(i_pl).6g)

* R held low by a conductance until t_cap, with its load and switch off
XcapR    vdd 0 0 vdd vdd 0 fpcapr fpcapr dircapr sokbias_pixel
Vfpcapr  fpcapr   0        0
Brcap    xcapr.r  0        i = v(xcapr.r) * 1m * (time < %(t_cap).6g ? 1 : 0)
Itestr   0 xcapr.r         pwl(0 0 %(t_cap).6g 0 %(t_cap_end).6g %(i_n).6g)
"""

RAMP_CONTROL = """
tran 2n %(t_stop).6g 0 %(tmax)s
wrdata ramp.txt v(xcap.f) v(fpcap) v(xcapr.r)
"""

OUTPUTS = ("law.txt", "stage.txt", "load_f.txt", "load_fp.txt", "load_r.txt", "switch.txt",
           "trip_f.txt", "trip_fp.txt", "trip_r.txt", "ramp.txt")


def crossing(x, y, level, rising=True):
    found = delays.crossings(numpy.asarray(x), numpy.asarray(y), level, rising)
    if len(found) == 0:
        raise BenchError("no crossing of %.4g" % level)
    return float(found[0])


def ekv(v):
    return numpy.where(v > 40, v * v, numpy.log1p(numpy.exp(numpy.minimum(v, 40))) ** 2)


def diode_current(v_pd, i_spec, v_t0, n_slope, u_t):
    forward = ekv((v_pd - v_t0) / (2 * n_slope * u_t))
    reverse = ekv((v_pd - v_t0 - n_slope * v_pd) / (2 * n_slope * u_t))
    return i_spec * (forward - reverse)


def stage_current(v_gate, v_drain, sigma, law, u_t):
    """EKV current of a stage at unit ratio, with DIBL as a gate shift."""
    shifted = v_gate + sigma * max(v_drain - v_gate, 0.0)
    scale = 2 * law["n_slope"] * u_t
    return law["i_spec"] * float(ekv((shifted - law["v_t0"]) / scale)
                                 - ekv((shifted - law["v_t0"] - law["n_slope"] * v_drain) / scale))


def dibl_shift(v_gate, v_drain, gain, law, u_t):
    """Gate shift per volt of drain that gives a stage its measured gain."""
    if gain <= 1:
        return 0.0
    base = stage_current(v_gate, v_gate, 0, law, u_t)
    low, high = 0.0, 0.5
    for _ in range(60):
        middle = 0.5 * (low + high)
        if stage_current(v_gate, v_drain, middle, law, u_t) / base < gain:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def fit_diode(v_pd, current, u_t):
    """EKV parameters of the photodiode load, fitted in log current."""
    keep = (current > 0.2e-9) & (current < 300e-9)
    v_pd, log_current = v_pd[keep], numpy.log(current[keep])
    if len(v_pd) < 10:
        raise BenchError("photodiode load sweep has too few points in 0.2 nA to 300 nA")
    thresholds = numpy.arange(0.0, 0.7, 0.0025)[:, None]
    best = None
    for n_slope in numpy.arange(1.0, 2.0, 0.0025):
        shape = numpy.log(diode_current(v_pd[None, :], 1.0, thresholds, n_slope, u_t))
        log_i_spec = numpy.mean(log_current - shape, axis=1)
        error = numpy.sum((log_current - shape - log_i_spec[:, None]) ** 2, axis=1)
        k = int(numpy.argmin(error))
        if best is None or error[k] < best[0]:
            best = (float(error[k]), float(numpy.exp(log_i_spec[k])), float(thresholds[k, 0]), n_slope)
    error, i_spec, v_t0, n_slope = best
    return dict(i_spec=i_spec, v_t0=v_t0, n_slope=float(n_slope),
                diode_fit_rms_pct=100 * numpy.sqrt(error / len(v_pd)))


def fit_gate(v, capacitance):
    """Gate capacitance on PD as a logistic step in its voltage."""
    best = None
    for middle in numpy.arange(min(v), max(v), 0.005):
        for width in numpy.arange(0.01, 0.2, 0.002):
            step = 1 / (1 + numpy.exp(-(v - middle) / width))
            basis = numpy.column_stack([1 - step, step])
            coefficients, _, _, _ = numpy.linalg.lstsq(basis, capacitance, rcond=None)
            error = float(numpy.sum((basis @ coefficients - capacitance) ** 2))
            if best is None or error < best[0]:
                best = (error, coefficients, middle, width)
    error, (low, high), middle, width = best
    return dict(c_gate_low=max(low, 0.0), c_gate_high=high, v_gate_mid=middle, v_gate_width=width,
                gate_fit_rms_ff=1e15 * numpy.sqrt(error / len(v)))


def load_current(v, current, v_ref):
    """Current of a load at the drain voltage of its diode."""
    order = numpy.argsort(v)
    value = float(numpy.interp(v_ref, v[order], current[order]))
    if value <= 0:
        raise BenchError("pixel_loads: no load current at %.3f V" % v_ref)
    return value


def early_voltage(v, current, v_ref, v_far):
    """Early voltage of a saturated device from its current at two drain voltages."""
    order = numpy.argsort(v)
    v, current = v[order], current[order]
    i_ref = float(numpy.interp(v_ref, v, current))
    i_far = float(numpy.interp(v_far, v, current))
    slope = (i_far - i_ref) / (v_far - v_ref)
    if slope <= 0:
        return 1e3
    return i_ref / slope


def logistic_trip(v, out, vdd, falling=True):
    """Input where the output crosses VDD/2, and the logistic width from 25% and 75%."""
    trip = crossing(v, out, vdd / 2, rising=not falling)
    upper = crossing(v, out, 0.75 * vdd, rising=not falling)
    lower = crossing(v, out, 0.25 * vdd, rising=not falling)
    return trip, abs(lower - upper) / (2 * numpy.log(3))


def settings_for(legs, vdd, dset):
    t_cap = 1e-6
    return dict(legs, vdd=vdd, half=vdd / 2, t_cap=t_cap, t_cap_end=t_cap + 1e-9,
                t_stop=t_cap + 4e-6 * (dset + 1))


def clear(folder):
    for old in OUTPUTS:
        if os.path.exists(os.path.join(folder, old)):
            os.remove(os.path.join(folder, old))


def law_parameters(spice, legs, vdd, temp):
    """Photodiode load, mirror ratios and gate load on PD, the same at every setting.

    legs holds the leg currents of every setting.
    """
    settings = settings_for(legs[0], vdd, 0)
    for device in ("m1", "m2", "m3", "m4"):
        settings["ids_" + device] = "@n.xlaw.x%s.nsg13_lv_nmos[ids]" % device
    clear(spice.folder)
    text = spice.run("pixel_law", LAW_BLOCK % settings, LAW_CONTROL % settings)
    u_t = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
    p = {}

    # source currents are negative
    v_pd, currents = spice.table("law.txt")
    i_diode = -currents[:, 0]
    p.update(fit_diode(v_pd, i_diode, u_t))

    # Mirror ratios and DIBL of the stages from their own drain currents,
    # over the PD levels that the diode passes while F rises at DSET 0 to 3.
    # F is swept with F' held at VDD/2. Each level gives the gate shift that
    # turns the EKV current at the diode's drain voltage into the current at
    # VDD/2, and the ratio at equal drain voltages.
    v_f, currents = spice.table("stage.txt")
    blocks = numpy.split(numpy.arange(len(v_f)), numpy.nonzero(numpy.diff(v_f) < 0)[0] + 1)
    low, high = legs[3]["i_ps"] / 4, legs[0]["i_ps"]
    ratios_f, ratios_fp, shifts = [], [], []
    for rows in blocks:
        v_gate = float(currents[rows[0], 4])
        diode = float(numpy.mean(currents[rows, 1]))
        if not low <= diode <= high:
            continue
        stage = currents[rows, 0]
        at_gate = float(numpy.interp(v_gate, v_f[rows], stage))
        at_half = float(numpy.interp(vdd / 2, v_f[rows], stage))
        sigma = dibl_shift(v_gate, vdd / 2, at_half / at_gate, p, u_t)
        shifts.append(sigma)
        ratios_f.append(at_gate / diode)
        gain = stage_current(v_gate, vdd / 2, sigma, p, u_t) / stage_current(v_gate, v_gate, 0, p, u_t)
        ratios_fp.append(float(numpy.mean(currents[rows, 2] + currents[rows, 3])) / diode / gain)
    if len(shifts) < 3:
        raise BenchError("pixel_law: fewer than three PD levels inside the stage currents")
    p["sigma_dibl"] = float(numpy.median(shifts))
    p["k_f"] = float(numpy.median(ratios_f))
    p["k_fp"] = float(numpy.median(ratios_fp))

    # gate load on the photodiode node against its voltage
    rows = values(text, "cpd")
    if len(rows) != 9:
        raise BenchError("pixel_law: photodiode admittance missing, see its log")
    at_current = numpy.interp(numpy.log([row[0] for row in rows]), numpy.log(i_diode), v_pd)
    p.update(fit_gate(at_current, numpy.array([row[1] for row in rows])))
    return p


def setting_parameters(spice, legs, vdd, dset):
    """Loads, R switch, inverter trips and node capacitances at one setting."""
    settings = settings_for(legs, vdd, dset)
    clear(spice.folder)
    spice.run("pixel_loads_dset%d" % dset, LOAD_BLOCK % settings, LOAD_CONTROL % settings)
    spice.run("pixel_ramps_dset%d" % dset, RAMP_BLOCK % settings, RAMP_CONTROL % dict(settings, tmax=TMAX))
    p = {}

    # pMOS loads, current at the drain voltage of their diode and at full
    # swing. The loads are wider than their pixbias diodes, so the model
    # takes their own current in place of the leg's.
    v, currents = spice.table("load_f.txt")
    p["i_ps"] = load_current(vdd - v, currents[:, 0], legs["v_sg_ps"])
    p["v_early_ps"] = early_voltage(vdd - v, currents[:, 0], legs["v_sg_ps"], vdd)
    v, currents = spice.table("load_fp.txt")
    p["i_pl"] = load_current(vdd - v, currents[:, 0], legs["v_sg_pl"])
    p["v_early_pl"] = early_voltage(vdd - v, currents[:, 0], legs["v_sg_pl"], vdd)
    v, currents = spice.table("load_r.txt")
    p["v_early_r"] = early_voltage(v, -currents[:, 0], legs["v_gs_n"], vdd)
    i_load_r_half = -float(numpy.interp(vdd / 2, v, currents[:, 0]))

    # R switch: current into the held R node plus the R load. Its law is
    # fitted in the tail, where it meets the R load current, not at full on.
    v, currents = spice.table("switch.txt")
    i_switch = currents[:, 0] + i_load_r_half
    full = float(i_switch[0])
    if full <= 10 * legs["i_n"]:
        raise BenchError("pixel_loads_dset%d: the R switch passes too little current" % dset)
    p["g_switch"] = full / (vdd / 2)
    at_load = crossing(v, i_switch, legs["i_n"], rising=False)
    at_ten = crossing(v, i_switch, 10 * legs["i_n"], rising=False)
    p["v_swing_sw"] = (at_load - at_ten) / numpy.log(10)
    p["v_th_switch"] = vdd - (at_load - p["v_swing_sw"] * numpy.log(full / legs["i_n"]))

    # inverter trips
    v, out = spice.table("trip_f.txt")
    p["v_trip_f"], _ = logistic_trip(v, out[:, 0], vdd)
    v, out = spice.table("trip_fp.txt")
    p["v_trip_fp"], p["v_swing_inv"] = logistic_trip(v, out[:, 0], vdd)
    v, out = spice.table("trip_r.txt")
    p["v_trip_r"], _ = logistic_trip(v, out[:, 0], vdd)

    # Node capacitances: charge moved by the test current from 50 mV, near
    # the lit level, to VDD/2. The step on PD kicks F below ground, so the
    # ramp is timed from crossings, not from the step.
    t, nodes = spice.table("ramp.txt")
    after = t > settings["t_cap"]
    for column, key, current in ((0, "c_f", legs["i_ps"]), (1, "c_fp", legs["i_pl"]),
                                 (2, "c_r", legs["i_n"])):
        wave = nodes[after, column]
        t_low = crossing(t[after], wave, 0.05)
        t_half = crossing(t[after], wave, vdd / 2)
        p[key] = current * (t_half - t_low) / (vdd / 2 - 0.05)
    return p


# ------------------------------------------------------------------------------
# Model and transistor slice under the light step
# ------------------------------------------------------------------------------

MODEL_ORDER = ("vdd", "i_ps", "i_pl", "i_n", "c_pd", "i_dark", "c_gate_low", "c_gate_high",
               "v_gate_mid", "v_gate_width", "i_spec", "v_t0",
               "n_slope", "k_f", "k_fp", "sigma_dibl", "v_sg_ps", "v_sg_pl", "v_early_ps",
               "v_early_pl", "v_gs_n", "v_early_r", "c_f", "c_fp", "c_r", "v_trip_fp",
               "v_swing_inv", "g_switch", "v_th_switch", "v_swing_sw")


def model_card(name, parameters):
    words = " ".join("%s=%.6g" % (key, parameters[key]) for key in MODEL_ORDER)
    return ".model %s sokbias_pixel_delay %s" % (name, words)


def light_source(dset):
    t_off, t_end = light_times(dset)
    return ("Vlight   light0   0  pwl(0 0 %.6g 0 %.6g 1 %.6g 1 %.6g 0 %.6g 0)"
            % (T_ON, T_ON + EDGE, t_off, t_off + EDGE, t_end)), t_end


def fall_errors(pairs):
    """Per-setting |model - transistors| / transistors in %, and the worst."""
    errors = []
    for model, transistors in pairs:
        if not (math.isfinite(model) and math.isfinite(transistors)) or transistors <= 0 or model <= 0:
            raise BenchError("no usable fall delay in model %r, transistors %r" % (model, transistors))
        errors.append(100 * abs(model - transistors) / transistors)
    if not errors:
        raise BenchError("no delay setting was compared")
    return errors, max(errors)


def fall_delay(spice, name, f_node, r_node, vdd):
    time_axis, waves = delays.load(os.path.join(spice.folder, name + ".raw"))
    half = vdd / 2
    waves = {"light0": waves["light0"], "xpix0.f": waves[f_node], "xpix0.r": waves[r_node]}
    try:
        _, fall = delays.pixel_delays(time_axis, waves, 0, half, prefix="xpix")
    except delays.DelayError as error:
        raise BenchError("%s: %s" % (name, error))
    return fall


def model_run(spice, parameters, dset, vdd):
    light, t_end = light_source(dset)
    name = "model_dset%d" % dset
    body = "\n".join([
        model_card("pixel", parameters),
        light,
        "Glight   0  pd  light0 0  %.6g" % LIT,
        "Npix     pd f fp r pixel",
    ])
    spice.run(name, body, "save v(light0) v(pd) v(f) v(fp) v(r)\n"
              "tran 2n %.6g 0 %s\nwrite %s.raw" % (t_end, TMAX, name))
    return fall_delay(spice, name, "f", "r", vdd)


# The slice is pixel 0 of the row on leg 0, with the row's copy of a
# neighbour's FPN input on its FP. Its FPN input is tied to its own FP, so
# that S stays low and DIR quiet; that adds one inverter gate to FP but
# leaves F untouched.
def slice_run(spice, dset, vdd):
    light, t_end = light_source(dset)
    name = "slice_dset%d" % dset
    body = "\n".join([
        fixture(dset),
        "Xpix0    vdd 0 pd0 vps vpl vn fp0 fp0 dir0 sokbias_pixel",
        FP0_COPY % {"fp": "fp0"},
        light,
        "Glight   vdd pd0 light0 0 %.6g" % LIT,
        "Idark    vdd pd0 %.6g" % DARK,
        "Cpd      pd0 0   %.6g" % C_PD,
    ])
    control = ("save v(light0) v(pd0) v(xpix0.f) v(xpix0.r) v(fp0) vaps#branch vmeter#branch\n"
               "optran 1 1 1 1u 300u 0\n"
               "tran 5n %.6g 0 %s\n"
               "write %s.raw\n" % (t_end, TMAX, name))
    spice.run(name, body, control)

    # bias settled: the leg of the pixel may not move before the light
    time_axis, waves = delays.load(os.path.join(spice.folder, name + ".raw"))
    leg = waves["i(vaps)"]
    early = float(numpy.interp(0.5e-6, time_axis, leg))
    late = float(numpy.interp(T_ON, time_axis, leg))
    drift_pct = 100 * abs(late - early) / abs(late)
    return fall_delay(spice, name, "xpix0.f", "xpix0.r", vdd), late, drift_pct


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    started = time.time()
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))

    with open(netlist) as f:
        cells = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", f.read(), re.I | re.M)}
    for cell in ("sokbias_ref", "sokbias_master", "sokbias_pixbias", "sokbias_pixel"):
        if cell not in cells:
            raise BenchError("%s is not in %s; the bench must list it in cell" % (cell, netlist))

    spice = Spice(folder, header, netlist)
    legs = bias(spice, vdd)

    law = law_parameters(spice, legs, vdd, temp)

    pairs = []
    for dset in DSETS:
        parameters = dict(law, vdd=vdd, c_pd=C_PD, i_dark=DARK)
        for key in ("i_ps", "i_pl", "i_n", "v_sg_ps", "v_sg_pl", "v_gs_n"):
            parameters[key] = legs[dset][key]
        parameters.update(setting_parameters(spice, legs[dset], vdd, dset))
        model = model_run(spice, parameters, dset, vdd)
        transistors, slice_leg, drift_pct = slice_run(spice, dset, vdd)
        if drift_pct > 0.5:
            raise BenchError("slice_dset%d: the PS leg still moves by %.2f%% before the light"
                             % (dset, drift_pct))
        pairs.append((model, transistors))
        error = fall_errors([(model, transistors)])[1]

        print("fall_model_us_dset%d = %.5g" % (dset, model * 1e6))
        print("fall_transistor_us_dset%d = %.5g" % (dset, transistors * 1e6))
        print("fall_err_pct_dset%d = %.4g" % (dset, error))
        print("iref_ua_dset%d = %.5g" % (dset, legs[dset]["iref"] * 1e6))
        print("slice_leg_na_dset%d = %.5g" % (dset, slice_leg * 1e9))
        print("slice_leg_drift_pct_dset%d = %.3g" % (dset, drift_pct))
        for key in MODEL_ORDER + ("v_trip_f", "v_trip_r", "diode_fit_rms_pct", "gate_fit_rms_ff"):
            value = parameters[key]
            scale, unit = 1, ""
            if key.startswith("i_"):
                scale, unit = 1e9, "_na"
            elif key.startswith("c_"):
                scale, unit = 1e15, "_ff"
            elif key == "g_switch":
                scale, unit = 1e6, "_ua_per_v"
            print("%s%s_dset%d = %.5g" % (key, unit, dset, value * scale))
        sys.stdout.flush()

    print("fall_err_pct = %.4g" % fall_errors(pairs)[1])
    print("bench_minutes = %.3g" % ((time.time() - started) / 60))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, delays.DelayError) as error:
        print("model: " + str(error), file=sys.stderr)
        sys.exit(1)
