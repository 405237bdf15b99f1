"""Vernier core bench: delay line trim to one period plus each pump's static phase error, two core
conversions, arbiter threshold by bisection, LSB and DNL of one phase step."""

import json
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.getcwd())

from garvi import density  # noqa: E402
from garvi.waves import WaveError, crossings, read_wrdata  # noqa: E402
from pump_offset import static_phase_error  # noqa: E402

PERIOD = 5e-9
TAU1 = PERIOD / 12
TAU2 = PERIOD / 11
NOMINAL_LSB = TAU2 - TAU1
PS = 1e-12

# vc that brings each line to one period at the corner, the slope of log delay against vc there, and the
# vbp that vc_bias gives, to start the trim search
VC_START = {"tt": (0.49262, 0.473603), "ss": (0.683684, 0.625956), "ff": (0.3977, 0.382037)}
LOG_SLOPE = {"tt": (-4.42, -4.69), "ss": (-1.10, -2.06), "ff": (-5.45, -5.71)}
# without a nodeset on vbp the first operating point can fail (nan on vbp1 in a tt sample at the vc above)
VBP_START = {"tt": (0.6473, 0.6622), "ss": (0.3626, 0.4078), "ff": (0.8714, 0.8830)}
# a skew and a slope of net charge a cycle against skew to start each pump search from (the 11-cell line has
# two pumps); they are the previous pump's figures at the corner, and the search goes on from them
SKEW_START = {"tt": (-1.5e-12, -1.5e-12), "ss": (3.39e-12, 0.83e-12), "ff": (-3.61e-12, -3.61e-12)}
CHARGE_SLOPE = {"tt": (1.0e-4, 2.0e-4), "ss": (2.9e-4, 4.2e-4), "ff": (0.9e-4, 1.8e-4)}

PARENTS = ("circuits/edge_detector.sp", "circuits/vernier_loop.sp", "circuits/vernier_core.sp", "circuits/channel_load.sp")

# starving gates of the two delay lines (15 and 14 cells with their dummies) on their biases
LINE_LOADS = ["xl1n 0 vc1 0 0 sg13_lv_nmos w=4.4u l=1.4u ng=4 m=30 as=1.496p ad=1.496p ps=11.52u pd=11.52u",
              "xl1p vdd vbp1 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=8 m=30 as=3.4p ad=3.4p ps=25.44u pd=25.44u",
              "xl2n 0 vc2 0 0 sg13_lv_nmos w=4.4u l=1.4u ng=4 m=28 as=1.496p ad=1.496p ps=11.52u pd=11.52u",
              "xl2p vdd vbp2 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=8 m=28 as=3.4p ad=3.4p ps=25.44u pd=25.44u"]

START_AT = 1.0e-9
CLEAR_UNTIL = 0.5e-9
# every latch of the core with clear asserted, held during the operating point so it cannot settle elsewhere
LATCHES = {"started": 0, "xcore.faststarted": 0, "xcore.xslow.startedb": 1, "xcore.xfast.startedb": 1,
           "xcore.xslow.pulse": 0, "xcore.xfast.pulse": 0, "xcore.xslow.xed.qb": 1, "xcore.xfast.xed.qb": 1,
           "xcore.xslow.xed.armed": 1, "xcore.xfast.xed.armed": 1, "xcore.xslow.xed.armedb": 1, "xcore.xfast.xed.armedb": 1,
           "xcore.xslow.ready": 0, "xcore.xfast.ready": 0, "xcore.xslow.readyb": 1, "xcore.xfast.readyb": 1,
           "done": 0, "xcore.xarb.doneb": 1, "xcore.xarb.gsn": 1, "xcore.xarb.gfn": 1}
MOST_CROSSINGS = 40
# the threshold is bisected to 0.75 ps, first within 12 ps and only where it lies outside within 24 ps
BISECTION_STEPS = 5
THRESHOLD_WINDOW = (-12 * PS, 12 * PS)
WIDE_THRESHOLD_WINDOW = (-24 * PS, 24 * PS)
EDGE11_ROUNDS = 2
EDGE11_STEPS = 3
EDGE11_HALF_WINDOW = 20 * PS
TRIM_TOLERANCE = 0.25 * PS
TRIM_ITERATIONS = 10
FINGERPRINT_TOLERANCE = 1e-6


class BenchError(Exception):
    pass


class WindowError(BenchError):
    pass


class Bench:
    def __init__(self):
        try:
            self.header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
            self.netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
            self.work = os.path.abspath(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.process = os.environ.get("SIGNOFF_PROCESS", self.corner[:2])
            self.kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
        except (KeyError, ValueError) as error:
            raise BenchError(f"signoff environment incomplete: {error}") from None
        self.root = os.getcwd()
        self.sample = bool(os.environ.get("SIGNOFF_SEED"))
        self.decks = 0
        self.started = time.monotonic()
        self.write_spiceinit()
        self.kit_cells = self.write_kit_cells()

    # simulation plumbing

    def write_spiceinit(self):
        osdi = os.path.join(self.kit, "libs.tech/ngspice/osdi")
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        lines += [f"osdi '{osdi}/{name}.osdi'" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
        with open(os.path.join(self.work, ".spiceinit"), "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def write_kit_cells(self):
        """Kit cells used by the parent blocks and the bench that the netlist does not already define."""
        library = os.path.join(self.kit, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
        with open(self.netlist) as handle:
            defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", handle.read(), re.M | re.I))
        with open(library) as handle:
            text = handle.read()
        blocks = re.findall(r"^\.subckt\s+(\S+).*?^\.ends.*?$", text, re.M | re.S | re.I)
        bodies = re.findall(r"^(\.subckt\s+\S+.*?^\.ends.*?)$", text, re.M | re.S | re.I)
        if not bodies or len(blocks) != len(bodies):
            raise BenchError(f"{library}: no standard cells read")
        path = os.path.join(self.work, "kit_cells.spice")
        with open(path, "w") as handle:
            for name, body in zip(blocks, bodies):
                if name not in defined:
                    handle.write(body + "\n\n")
        return path

    def includes(self, parents):
        lines = [f".include {self.header}", f".include {self.netlist}", f".include {self.kit_cells}"]
        if parents:
            lines += [f".include {os.path.join(self.root, name)}" for name in PARENTS]
        return lines + [".option method=gear"]

    def run(self, name, lines):
        deck = os.path.join(self.work, name + ".sp")
        with open(deck, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", deck], cwd=self.work, capture_output=True, text=True)
        log = result.stdout + result.stderr
        with open(os.path.join(self.work, name + ".log"), "w") as handle:
            handle.write(log)
        self.decks += 1
        errors = [line for line in log.splitlines() if re.search(r"\berror\b|timestep too small|singular", line, re.I)]
        if result.returncode != 0 or errors:
            raise BenchError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(errors[:3])}")

    def waves(self, name, nodes):
        try:
            return read_wrdata(os.path.join(self.work, name + ".dat"), nodes)
        except WaveError as error:
            raise BenchError(str(error)) from None

    def rises(self, wave):
        return crossings(*wave, self.vdd / 2, "rise")

    # delay line trim

    def line(self, name, cells, vc, vbp):
        taps = [f"{name}{k}" for k in range(cells + 2)]
        lines = [f"x{name}in {name}head {name}src vdd 0 sg13g2_buf_1",
                 f"x{name}0 {name}head {taps[0]} {vc} {vbp} vdd 0 delay_cell"]
        for k in range(cells + 1):
            lines.append(f"x{name}{k + 1} {taps[k]} {taps[k + 1]} {vc} {vbp} vdd 0 delay_cell")
        for k in range(cells + 1):
            lines.append(f"x{name}tap{k} {name}ph{k} {taps[k]} vdd 0 sg13g2_inv_1")
            lines.append(f"x{name}wire{k} {taps[k]} 0 cparasitic c=2f")
        return lines, taps[0], taps[cells]

    def line_delays(self, vc1, vc2, vbp, tag):
        # the vc_bias instances come first in this deck and in the core deck, so a mismatch sample draws
        # the same devices for both and the core sees the vbp that the lines were trimmed with
        one, first1, last1 = self.line("p", 12, "vc1", "vbp1")
        two, first2, last2 = self.line("q", 11, "vc2", "vbp2")
        name = tag
        lines = ["* delay line trim", *self.includes(False),
                 "xbias1 vc1 vbp1 vdd 0 vc_bias", "xbias2 vc2 vbp2 vdd 0 vc_bias",
                 f".nodeset v(vbp1)={vbp[0]:.4f} v(vbp2)={vbp[1]:.4f}" if vbp else "*",
                 "vdd vdd 0 {vdd}", f"vc1 vc1 0 {vc1:.6f}", f"vc2 vc2 0 {vc2:.6f}",
                 "vp psrc 0 pwl(0 0 0.2n 0 0.23n {vdd})", "vq qsrc 0 pwl(0 0 0.2n 0 0.23n {vdd})",
                 *one, *two, ".control",
                 f"stop when v({last1}) > {self.vdd / 2:.3f} when v({last2}) > {self.vdd / 2:.3f}", "tran 10p 9n",
                 f"wrdata {name}.dat v({first1}) v({last1}) v({first2}) v({last2}) v(vbp1) v(vbp2)",
                 ".endc", ".end"]
        self.run(name, lines)
        w = self.waves(name, ["p0", "p12", "q0", "q11", "vbp1", "vbp2"])
        delays = []
        for first, last in (("p0", "p12"), ("q0", "q11")):
            a, b = self.rises(w[first]), self.rises(w[last])
            if a.size != 1 or b.size != 1:
                raise BenchError(f"{name}: no single edge through the line ({a.size}, {b.size} crossings)")
            delays.append(b[0] - a[0])
        return np.array(delays), (w["vbp1"][1][0], w["vbp2"][1][0])

    def trim_to(self, target, vc, slope, vbp, tag, known=None):
        """vc of each line so that its delay meets target, by a secant search on log delay.

        known holds the delays already simulated at vc, so the search does not run them again."""
        previous = None
        for iteration in range(TRIM_ITERATIONS):
            if iteration == 0 and known is not None:
                delays = known
            else:
                delays, vbp = self.line_delays(*vc, vbp, f"{tag}{iteration}")
            if np.any((vc >= self.vdd) & (delays > target)):
                raise BenchError(f"a line cannot reach its target at vc = vdd: {delays / PS} ps")
            if np.all(np.abs(delays - target) < TRIM_TOLERANCE):
                return vc, delays, slope, vbp
            if previous is not None:
                moved = np.abs(vc - previous[0]) > 1e-6
                slope = np.where(moved, (np.log(delays) - np.log(previous[1])) / np.where(moved, vc - previous[0], 1), slope)
                if np.any(slope >= 0) or not np.all(np.isfinite(slope)):
                    raise BenchError(f"line delay does not fall with vc: {previous[1] / PS} ps at {previous[0]}, "
                                     f"{delays / PS} ps at {vc}")
            previous = (vc.copy(), delays)
            vc = np.clip(vc + (np.log(target) - np.log(delays)) / slope, 0.3, self.vdd)
        raise BenchError(f"trim did not converge: {delays / PS} ps at vc {vc}")

    def static_errors(self, vc):
        includes = [self.header, self.netlist, self.kit_cells]
        starts = zip(SKEW_START[self.process], CHARGE_SLOPE[self.process])
        try:
            errors = np.array([static_phase_error(self.work, includes, cells, value, start=start)[0]
                               for cells, value, start in zip((12, 11), vc, starts)])
        except Exception as error:
            raise BenchError(f"static phase error: {error}") from None
        if not np.all(np.isfinite(errors)):
            raise BenchError(f"static phase error is not a number: {errors}")
        return errors

    def trim(self):
        """vc of each line so that its delay is one period plus its pump's static phase error at that vc."""
        if self.process not in VC_START:
            raise BenchError(f"no trim start for process {self.process!r}")
        slope = np.array(LOG_SLOPE[self.process])
        vc, delays, slope, vbp = self.trim_to(np.array([PERIOD, PERIOD]), np.array(VC_START[self.process]),
                                              slope, VBP_START[self.process], "trim_")
        # a mismatch sample trims to one period, because the pump's static phase error of a few ps moves its LSB
        # by about 0.5 ps against a spread of about 10 ps, and the search takes a third of the run
        if self.sample:
            return vc, delays, np.zeros(2), vbp
        # one search is enough: an error of a few ps moves vc by well under 0.1 mV, which moves the error
        # by less than the search resolves
        errors = self.static_errors(vc)
        vc, delays, slope, vbp = self.trim_to(PERIOD + errors, vc, slope, vbp, "retrim_", known=delays)
        return vc, delays, errors, vbp

    def replica(self, vc):
        """Error of a loop cell's d(vc2) - d(vc1) against a line cell's, in percent of the line cell's.

        Five line cells with their tap and wire loads and five loop cells with eight times those loads run
        side by side from one buffered edge, at each trimmed vc in turn."""
        name = "replica"
        lines = ["* loop cell against line cell", *self.includes(False),
                 "xbias1 vc vbp vdd 0 vc_bias", "vdd vdd 0 {vdd}", "vhalf half 0 {vdd/2}", "vvc vc 0 0.5",
                 "vin src 0 pwl(0 0 1n 0 1.05n {vdd})", "xbuf t0 src vdd 0 sg13g2_buf_8"]
        for k in range(5):
            lines += [f"xl{k} t{k} t{k + 1} vc vbp vdd 0 delay_cell", f"xq{k} {'t0' if k == 0 else f'u{k}'} u{k + 1} vc vbp vdd 0 loop_cell",
                      f"xtl{k} tn{k} t{k + 1} vdd 0 sg13g2_inv_1", f"xwl{k} t{k + 1} 0 cparasitic c=2f",
                      f"xtqn{k} un{k} u{k + 1} 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=8 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u",
                      f"xtqp{k} un{k} u{k + 1} vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=8 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u",
                      f"xwq{k} u{k + 1} 0 cparasitic c=16f"]
        lines += [".control"]
        for index, value in enumerate(vc):
            lines += [f"alter vvc dc = {value:.6f}", "tran 2p 3.5n 0 2p",
                      "meas tran l2 when v(t2)=v(half) rise=1", "meas tran l4 when v(t4)=v(half) rise=1",
                      "meas tran q2 when v(u2)=v(half) rise=1", "meas tran q4 when v(u4)=v(half) rise=1",
                      "let line = (l4 - l2) / 2", "let loop = (q4 - q2) / 2",
                      f"echo line{index} = $&line", f"echo loop{index} = $&loop"]
        lines += [".endc", ".end"]
        self.run(name, lines)
        with open(os.path.join(self.work, name + ".log")) as handle:
            found = dict(re.findall(r"^(line[01]|loop[01]) = (\S+)$", handle.read(), re.M))
        try:
            line = float(found["line1"]) - float(found["line0"])
            loop = float(found["loop1"]) - float(found["loop0"])
        except (KeyError, ValueError):
            raise BenchError(f"{name}: no delays measured") from None
        if not abs(line) > 0:
            raise BenchError(f"{name}: the line cell's delay does not change between the two biases")
        return abs(loop - line) / abs(line) * 100

    # core conversions

    def core_lines(self, vc, vbp, tf, stop_time, step, name, nodes, stop_at_done):
        return ["* vernier core conversion", *self.includes(True),
                "xbias1 vc1 vbp1 vdd 0 vc_bias", "xbias2 vc2 vbp2 vdd 0 vc_bias",
                f".param tf={tf:.6e}",
                "vdd vdd 0 {vdd}", "vcore vddcore 0 {vdd}",
                # each vc is held by its loop filter through a resistor of some 10 kohm (a time constant far
                # longer than a conversion), as the pump holds it between corrections, so the core's own kick on it
                # shows; the lines and seven more channels load the biases
                f"vc1 vc1src 0 {vc[0]:.6f}", f"vc2 vc2src 0 {vc[1]:.6f}",
                "xr1 vc1src vc1 0 rhigh w=0.5u l=5u", "xr2 vc2src vc2 0 rhigh w=0.5u l=5u",
                "xf1 vc1 0 cap_cmim w=60u l=60u", "xf2 vc2 0 cap_cmim w=60u l=60u",
                *LINE_LOADS,
                *[f"xch{k} vc1 vbp1 vc2 vbp2 vdd 0 channel_load" for k in range(1, 8)],
                f"vclear clearsrc 0 pwl(0 {{vdd}} {CLEAR_UNTIL:.3e} {{vdd}} {CLEAR_UNTIL + 30 * PS:.4e} 0)",
                "varm armsrc 0 {vdd}",
                f"vstart startsrc 0 pwl(0 0 {START_AT:.4e} 0 {START_AT + 30 * PS:.4e} {{vdd}})",
                f"vstop stopsrc 0 pwl(0 0 {{{START_AT:.4e}+tf}} 0 {{{START_AT + 30 * PS:.4e}+tf}} {{vdd}})",
                "xclearbuf clear clearsrc vdd 0 sg13g2_buf_1", "xarmbuf arm armsrc vdd 0 sg13g2_buf_1",
                "xstartbuf start startsrc vdd 0 sg13g2_buf_1", "xstopbuf stop stopsrc vdd 0 sg13g2_buf_1",
                "xcore start stop arm clear vc1 vbp1 vc2 vbp2 fastclk started done vddcore 0 vernier_core",
                "xfastclkload fastclkin fastclk vdd 0 sg13g2_buf_1", "xstartedload startedin started vdd 0 sg13g2_buf_1",
                "xdoneload donein done vdd 0 sg13g2_buf_1",
                ".ic " + " ".join(f"v({node})={level * self.vdd:.4f}" for node, level in LATCHES.items())
                + f" v(vbp1)={vbp[0]:.5f} v(vbp2)={vbp[1]:.5f}",
                ".control", f"stop when v(done) > {self.vdd / 2:.3f}" if stop_at_done else "*", f"tran {step} {stop_time / PS:.0f}p",
                f"wrdata {name}.dat {' '.join(f'v({node})' for node in nodes)} i(vcore)", ".endc", ".end"]

    def conversion(self, bias, tf, stop_time, name, step="2p", stop_at_done=True):
        nodes = ["xcore.slow", "xcore.fast", "done", "vbp1", "vbp2", "xcore.xslow.xa.n1", "xcore.xfast.xa.n1",
                 "vc1", "vc2"]
        self.run(name, self.core_lines(*bias, tf, stop_time, step, name, nodes, stop_at_done))
        w = self.waves(name, nodes + ["icore"])
        slow, fast, done = self.rises(w["xcore.slow"]), self.rises(w["xcore.fast"]), self.rises(w["done"])
        fingerprint = np.array([w[node][1][0] for node in nodes[3:7]])
        return {"slow": slow, "fast": fast, "done": done, "fingerprint": fingerprint, "supply": w["icore"],
                "biases": {node: w[node] for node in ("vc1", "vbp1", "vc2", "vbp2")}}

    @staticmethod
    def disturbance(result):
        """Largest excursion of each bias from its value at the start edge, until done or the end of the run."""
        end = result["done"][0] if result["done"].size else np.inf
        figures = {}
        for node, (time, value) in result["biases"].items():
            window = (time >= START_AT) & (time <= end)
            if np.count_nonzero(window) < 2:
                raise BenchError(f"no {node} samples during the conversion")
            figures[node] = float(np.max(np.abs(value[window] - np.interp(START_AT, time, value))))
        return figures

    def static_current(self, result):
        """Core supply current at rest, in the first part of the run while clear is still high."""
        time, current = result["supply"]
        window = (time >= 0.1e-9) & (time <= CLEAR_UNTIL)
        if np.count_nonzero(window) < 2:
            raise BenchError("no supply samples before the start edge")
        # the solver's steps are uneven, so the mean is taken over time
        span = time[window][-1] - time[window][0]
        return -float(np.trapezoid(current[window], time[window]) / span)

    def energy(self, result):
        """Core supply energy from the start edge to done."""
        time, current = result["supply"]
        window = (time >= START_AT) & (time <= result["done"][0])
        if np.count_nonzero(window) < 2:
            raise BenchError("no supply current between start and done")
        return -self.vdd * np.trapezoid(current[window], time[window])

    def check_fingerprint(self, result, reference, name):
        drift = np.max(np.abs(result["fingerprint"] - reference))
        if drift > FINGERPRINT_TOLERANCE:
            raise BenchError(f"{name}: the core draws other devices than the first conversion "
                             f"(static nodes differ by {drift * 1e6:.2f} uV)")

    @staticmethod
    def code(result):
        """Passages of the slow loop up to and including the one on which done rose."""
        if result["done"].size == 0:
            return None
        return int(np.searchsorted(result["slow"], result["done"][0]))

    @staticmethod
    def lags(result, cycles):
        slow, fast = result["slow"], result["fast"]
        if slow.size < cycles or fast.size < cycles:
            raise BenchError(f"a crossing is missing within {cycles} cycles: {slow.size} slow and "
                             f"{fast.size} fast edges at the arbiter")
        lag = fast[:cycles] - slow[:cycles]
        if np.any(np.abs(lag) > 0.8 * np.min(np.diff(slow[:cycles]))):
            raise BenchError("slow and fast edges at the arbiter do not pair up by passage")
        return lag


def coded_conversion(bench, bias, reference, tf, stop_time, name):
    """One conversion at Tf on the first conversion's devices, with its code (None where done never rose)."""
    result = bench.conversion(bias, tf, stop_time, name, step="5p")
    bench.check_fingerprint(result, reference, name)
    code = bench.code(result)
    if code == 0:
        raise BenchError(f"{name}: code 0 at Tf = {tf / PS:.2f} ps")
    return result, code


def bisect(bench, bias, reference, low, high, steps, below, stop_time, tag, record=None):
    """Tf at the boundary where the code changes from below to below + 1, by bisection between low and high.

    record, where given, collects each run's code and its lag at passage below."""
    seen = set()
    for step in range(steps):
        tf = (low + high) / 2
        name = f"{tag}_{step}"
        result, code = coded_conversion(bench, bias, reference, tf, stop_time, name)
        if record is not None:
            slow, fast = result["slow"], result["fast"]
            if slow.size < below or fast.size < below:
                raise BenchError(f"{name}: no crossing at passage {below}")
            record.append((code, fast[below - 1] - slow[below - 1]))
        seen.add(code is not None and code <= below)
        if code is not None and code <= below:
            low = tf
        else:
            high = tf
    if len(seen) != 2:
        raise WindowError(f"the boundary of codes {below} and {below + 1} lies outside the bisection window")
    return (low + high) / 2


def lag_threshold(record, below):
    """Lag at which the arbiter decides, midway between the largest lag that gave code below or less and the
    smallest that did not."""
    decided = [lag for code, lag in record if code is not None and code <= below]
    passed = [lag for code, lag in record if code is None or code > below]
    if not decided or not passed:
        raise BenchError("the threshold runs do not fall on both sides of the arbiter's decision")
    if max(decided) > min(passed):
        raise BenchError(f"the arbiter decided at a lag of {max(decided) / PS:.2f} ps but not at "
                         f"{min(passed) / PS:.2f} ps")
    return (max(decided) + min(passed)) / 2


def edge_by_lag(bench, bias, reference, tf, threshold, passage, rounds, stop_time, tag):
    """Tf at the boundary of codes passage and passage + 1, by Newton steps on the lag at that passage.

    The lag at a passage follows Tf with unit slope, so each run moves Tf by the distance of its lag from the
    arbiter's threshold. The answer is held within the codes the runs gave. None where a run ends before
    the passage, so that there is no lag to step on."""
    low, high = -np.inf, np.inf
    for step in range(rounds):
        name = f"{tag}_{step}"
        result, code = coded_conversion(bench, bias, reference, tf, stop_time, name)
        if code is not None and code < passage:
            return None
        if code == passage:
            low = max(low, tf)
        else:
            high = min(high, tf)
        tf = tf - bench.lags(result, passage)[passage - 1] + threshold
    return float(np.clip(tf, low, high))


def main():
    bench = Bench()
    vc, delays, errors, trim_vbp = bench.trim()
    print(f"vc1_v = {vc[0]:.5f}")
    print(f"vc2_v = {vc[1]:.5f}")
    print(f"vc1_headroom_v = {bench.vdd - vc[0]:.5f}")
    print(f"vc2_headroom_v = {bench.vdd - vc[1]:.5f}")
    print(f"line1_delay_ps = {delays[0] / PS:.3f}")
    print(f"line2_delay_ps = {delays[1] / PS:.3f}")
    if not bench.sample:
        print(f"static_phase_error1_ps = {errors[0] / PS:.3f}")
        print(f"static_phase_error2_ps = {errors[1] / PS:.3f}")
        print(f"dll1_static_error_ps = {abs(errors[0]) / PS:.3f}")
        print(f"dll2_static_error_ps = {abs(errors[1]) / PS:.3f}")
        print(f"replica_error_pct = {bench.replica(vc):.3f}")
    tau1 = delays[0] / 12

    # a short conversion gives the loop period and a first LSB
    short_tf = 2.75 * NOMINAL_LSB
    bias = (vc, trim_vbp)
    short = bench.conversion(bias, short_tf, START_AT + 25e-9, "conversion_short", step="5p")
    reference = short["fingerprint"]
    print(f"bias_shift_uv = {np.max(np.abs(reference[:2] - np.array(trim_vbp))) * 1e6:.3f}")
    code_short = bench.code(short)
    if code_short is None or code_short < 2:
        raise BenchError(f"the conversion at Tf = {short_tf / PS:.1f} ps gave no done after two passages or more")
    lag_short = bench.lags(short, code_short)
    period = short["slow"][1] - short["slow"][0]
    first_gain = short_tf - lag_short[0]
    print(f"code_short = {code_short}")
    print(f"slow_period_ps = {period / PS:.1f}")
    print(f"fast_period_ps = {(short['fast'][1] - short['fast'][0]) / PS:.1f}")
    print(f"core_static_ua = {bench.static_current(short) / 1e-6:.3f}")
    print(f"energy_short_pj = {bench.energy(short) / 1e-12:.3f}")

    # a conversion that must pass every cycle up to code 12
    guess = float(np.mean(-np.diff(lag_short)))
    # enough crossings to cover the phase step also where mismatch or a fault makes the LSB small, and done,
    # on which the run stops, after the last of them
    if not guess > TAU1 / MOST_CROSSINGS:
        raise BenchError(f"the fast edge gains {guess / PS:.2f} ps a passage, too little to cover the phase step")
    fewest = int(np.ceil(TAU1 / guess))
    crossings_needed = fewest + 2
    while True:
        top_tf = first_gain + (crossings_needed + 0.5) * guess
        # a mismatch sample needs only the crossings, so its run ends after the last of them rather than at done
        top_end = crossings_needed - 0.7 if bench.sample else crossings_needed + 2.5
        top = bench.conversion(bias, top_tf, short["slow"][0] + top_end * period, "conversion_top", step="5p")
        bench.check_fingerprint(top, reference, "conversion_top")
        if top["fast"].size or crossings_needed == fewest:
            break
        # the fast capture closes about one dll-2 cell after START and refuses a later STOP, which a large
        # decrement can ask for; the run is repeated one crossing shorter
        print(f"vernier: the STOP at Tf = {top_tf / PS:.1f} ps was refused; one crossing fewer", file=sys.stderr)
        crossings_needed -= 1
    lag_top = bench.lags(top, crossings_needed)
    steps = np.concatenate((-np.diff(lag_top), -np.diff(lag_short)))
    lsb = float(np.mean(steps))
    print(f"top_tf_ps = {top_tf / PS:.1f}")
    if bench.code(top) is not None:
        print(f"code_top = {bench.code(top)}")
        print(f"energy_top_pj = {bench.energy(top) / 1e-12:.3f}")
    print(f"decrement_min_ps = {np.min(steps) / PS:.3f}")
    print(f"decrement_max_ps = {np.max(steps) / PS:.3f}")
    print(f"core_lsb_ps = {lsb / PS:.3f}")

    # a mismatch sample is judged on its LSB alone, so the threshold and the code density are found at the
    # corners only
    if bench.sample:
        print(f"decks = {bench.decks}")
        print(f"run_s = {time.monotonic() - bench.started:.1f}")
        return

    for node, value in bench.disturbance(top).items():
        print(f"{node}_disturbance_mv = {value / 1e-3:.4f}")

    # arbiter threshold by bisection of the boundary between codes 1 and 2
    stop_time = short["slow"][0] + 0.45 * period
    record = []
    try:
        boundary = bisect(bench, bias, reference, first_gain + THRESHOLD_WINDOW[0], first_gain + THRESHOLD_WINDOW[1],
                          BISECTION_STEPS, 1, stop_time, "bisection", record)
    except WindowError:
        boundary = bisect(bench, bias, reference, first_gain + WIDE_THRESHOLD_WINDOW[0],
                          first_gain + WIDE_THRESHOLD_WINDOW[1], BISECTION_STEPS + 1, 1, stop_time, "wide_bisection",
                          record)
    decision_lag = lag_threshold(record, 1)
    threshold = boundary - first_gain
    print(f"arbiter_threshold_ps = {threshold / PS:.3f}")

    # code density over one phase step: code 1 ends at the threshold plus the first cycle's gain, and each
    # later code one decrement further
    cycles = np.concatenate(([first_gain], -np.diff(lag_top)))
    try:
        edges = density.bin_edges(cycles, threshold, tau1)
        values = density.dnl(density.filtered_widths(np.diff(edges), lsb), lsb)
        worst = density.largest(values)
    except density.DensityError as error:
        raise BenchError(f"code density: {error}") from None
    record = {"corner": bench.corner, "lsb_ps": lsb / PS, "threshold_ps": threshold / PS, "tau1_ps": tau1 / PS,
              "cycles_ps": (cycles / PS).tolist()}
    with open(os.path.join(bench.work, "density.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    print(f"codes_in_step = {values.size}")
    print(f"core_dnl_lsb = {worst:.4f}")

    # the eleventh bin edge, where the last bin of the step is decided: predicted from the crossings, then
    # found from two runs that step on the lag at passage 11, because the arbiter decides there at about the
    # lag it decides at on passage 1 (the bisections of both agreed at every corner of the last sign-off). A
    # bisection of its own stands in where the first run ends before passage 11. Where the fast edge gains
    # so much a passage that the step ends before eleven crossings (an LSB far above the nominal), there is
    # no eleventh edge to find; that is said, and the rows above stand as printed.
    if cycles.size < 11:
        print(f"vernier: {cycles.size} crossings cover the phase step, so it has no eleventh bin edge; "
              "edge11 not bisected", file=sys.stderr)
        print(f"decks = {bench.decks}")
        print(f"run_s = {time.monotonic() - bench.started:.1f}")
        return
    predicted = threshold + float(np.sum(cycles[:11]))
    stop_time = short["slow"][0] + 12.5 * period
    found = edge_by_lag(bench, bias, reference, predicted, decision_lag, 11, EDGE11_ROUNDS, stop_time, "edge11")
    if found is None:
        found = bisect(bench, bias, reference, predicted - EDGE11_HALF_WINDOW, predicted + EDGE11_HALF_WINDOW,
                       EDGE11_STEPS, 11, stop_time, "edge11_bisection")
    print(f"edge11_predicted_ps = {(predicted - tau1) / PS:.3f}")
    print(f"edge11_error_ps = {(found - tau1) / PS:.3f}")
    print(f"decks = {bench.decks}")
    print(f"run_s = {time.monotonic() - bench.started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"vernier: {error}", file=sys.stderr)
        sys.exit(1)
