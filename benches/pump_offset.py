"""Static phase error of the DLL phase detector and charge pump at a given control voltage."""

import re
import subprocess
from pathlib import Path

PERIOD = 5e-9
# the pump's pmos mirror needs about six cycles to reach its periodic state (0.05 ps from eight at ff)
SETTLE = 6
CYCLES = 2
FIRST = 2e-9
# net charge a cycle small enough to stop the search, well under 1 ps of skew at the pump's slope
CHARGE_TOLERANCE = 0.025e-15
# pumps in parallel on each line, as in dll12 and dll11
PUMPS = {12: 1, 11: 2}
DECK = """\
* pump offset at vc = {vc} V, skew {skew_ps:.3f} ps
{includes}
vdd vdd 0 {{vdd}}
vvc vc 0 {vc}
vvl vl 0 {vc}
vrst rstnin 0 pwl(0 0 1n 0 1.05n {{vdd}})
vref clkr 0 pulse(0 {{vdd}} {ref_start} 50p 50p 2.45n 5n)
vfb clkf 0 pwl({fb_edges})

xbias vl vbp vdd 0 vc_bias
xbrst rstn rstnin vdd 0 sg13g2_buf_1
xbr bref clkr vdd 0 sg13g2_buf_1
xbf bfb clkf vdd 0 sg13g2_buf_1

* both inputs come from a delay cell and carry the load of a tap, and the cells' own
* coupling into their bias is kept off the measured source
xcr bref ref vl vbp vdd 0 delay_cell
xcf bfb fb vl vbp vdd 0 delay_cell
xnr ref nr vl vbp vdd 0 delay_cell
xnf fb nf vl vbp vdd 0 delay_cell
xwr ref 0 cparasitic c=2f
xwf fb 0 cparasitic c=2f

xpfd ref fb rstn up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vc vdd 0 charge_pump m={pumps}

.options chgtol=1e-17
.control
tran 2p {stop} 0 10p
meas tran charge integ i(vvc) from={start} to={stop}
echo "charge_fc = $&charge"
.endc
.end
"""


class OffsetError(RuntimeError):
    pass


def _charge(workdir, includes, cells, vc, skew, index):
    start = FIRST + SETTLE * PERIOD + 1.5e-9
    stop = start + CYCLES * PERIOD

    # a lone fb pulse 1 ns ahead of the first ref edge arms the detector
    points = [(0.0, "0")]
    for rise in [FIRST - 1e-9] + [FIRST + k * PERIOD + skew for k in range(1, SETTLE + CYCLES + 2)]:
        fall = rise + 2.5e-9
        points += [(rise, "0"), (rise + 50e-12, "{vdd}"), (fall, "{vdd}"), (fall + 50e-12, "0")]
    fb_edges = " ".join(f"{time:.6e} {value}" for time, value in points)
    deck = DECK.format(
        vc=f"{vc:.6g}", skew_ps=skew * 1e12, includes="\n".join(f".include {Path(name).resolve()}" for name in includes),
        pumps=PUMPS[cells],
        ref_start=f"{FIRST:.6e}", fb_edges=fb_edges, start=f"{start:.6e}", stop=f"{stop:.6e}")
    name = f"pump_offset_{cells}_{index}"
    (workdir / f"{name}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (workdir / f"{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"(?im)^\s*error\b|\berror:|measure.*fail|timestep too small", log):
        raise OffsetError(f"{name}: ngspice failed, see {workdir / (name + '.log')}")
    found = re.findall(r"charge_fc = (\S+)", log)
    try:
        return float(found[-1]) / CYCLES
    except (IndexError, ValueError):
        raise OffsetError(f"{name}: no charge measured, see {workdir / (name + '.log')}") from None


def static_phase_error(workdir, includes, cells, vc, start=None):
    """Delay-line delay at lock less one period, in seconds, and the slope of net charge against skew.

    includes are the files that define the models, the blocks and every kit cell that the deck uses.

    The feedback edge lags the reference edge by the returned time when the net charge into vc is
    zero. Both lines use the same detector and pump, the 11-cell line with two pumps in parallel. start is
    a (skew, slope) expected on this line, from which the search starts; without it the search starts from
    two skews.
    """
    if cells not in (11, 12):
        raise OffsetError(f"a line holds 11 or 12 cells, not {cells}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    # secant search on the skew of fb behind ref
    if start is None:
        skews = [0.0, 10e-12]
        charges = [_charge(workdir, includes, cells, vc, skew, index) for index, skew in enumerate(skews)]
    else:
        if not start[1] > 0:
            raise OffsetError(f"the starting slope must be positive, not {start[1]:.3g} C/s")
        skews = [round(start[0], 14)]
        charges = [_charge(workdir, includes, cells, vc, skews[0], 0)]
        if abs(charges[0]) < CHARGE_TOLERANCE:
            return skews[0], start[1]
    for index in range(len(skews), 8):
        if len(skews) == 1:
            slope = start[1]
        else:
            slope = (charges[-1] - charges[-2]) / (skews[-1] - skews[-2])
        if slope <= 0:
            raise OffsetError(f"net charge does not rise with the skew (slope {slope:.3g} C/s)")
        skew = skews[-1] - charges[-1] / slope
        if abs(skew) > 200e-12:
            raise OffsetError(f"zero net charge lies outside 200 ps ({skew * 1e12:.1f} ps)")
        skews.append(round(skew, 14))
        charges.append(_charge(workdir, includes, cells, vc, skews[-1], index))
        if abs(charges[-1]) < CHARGE_TOLERANCE or abs(skews[-1] - skews[-2]) < 0.5e-12:
            return skews[-1], slope
    raise OffsetError("the search on the skew did not converge")
