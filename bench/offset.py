"""Sense amplifier offset search"""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aurt import offset, spice  # noqa: E402

RANGE = 0.064
STEPS = 8
RESOLUTION = 2 * RANGE / 2**STEPS
STEP = "20p"

DECK = """* AURT sense amplifier offset search
{includes}
.param xin=0 xpre=0

* supplies
vvdd vdd 0 {{vdd}}
vvss vss 0 0

* sense amplifier, column 0 selected
xsense dl dlb sae pre_n rd q vdd vss aurt_sense
xmux bl0 vdd vdd vdd blb0 vdd vdd vdd vdd vss vss vss vss vdd vdd vdd dl dlb vdd vss aurt_colmux

* data-line wires and bitline 0, 16 cells and their wire
cdl dl vss 4f
cdlb dlb vss 4f
cbl bl0 vss 15f
cblb blb0 vss 15f

* q load, a flop D pin and its wire
xff vss q vss vss vdd vdd qff sky130_fd_sc_hd__dfxtp_1
cq q vss 5f

* inputs through 1 kOhm
* A read pulls one line down from vdd, so the lower line falls by |x| and the other
* stays at vdd. The conditioning read uses xpre, the trial read xin.
vdl sdl 0 pwl(0 {{vdd}} 0.4n {{vdd}} 0.55n {{vdd-(abs(xpre)-xpre)/2}} 2.6n {{vdd-(abs(xpre)-xpre)/2}}
+ 2.75n {{vdd}} 5.1n {{vdd}} 5.25n {{vdd-(abs(xin)-xin)/2}})
vdlb sdlb 0 pwl(0 {{vdd}} 0.4n {{vdd}} 0.55n {{vdd-(abs(xpre)+xpre)/2}} 2.6n {{vdd-(abs(xpre)+xpre)/2}}
+ 2.75n {{vdd}} 5.1n {{vdd}} 5.25n {{vdd-(abs(xin)+xin)/2}})
rdl sdl dl 1k
rdlb sdlb dlb 1k

* controls through kit buffers, conditioning read at 0.3 ns, trial read at 5 ns
vpre pre_src 0 pwl(0 0 0.3n 0 0.45n {{vdd}} 2.6n {{vdd}} 2.75n 0 5n 0 5.15n {{vdd}})
xbpre pre_src vss vss vdd vdd pre_n sky130_fd_sc_hd__buf_2
vrd rd_src 0 pwl(0 0 0.35n 0 0.5n {{vdd}} 2.3n {{vdd}} 2.45n 0 5.05n 0 5.2n {{vdd}})
xbrd rd_src vss vss vdd vdd rd sky130_fd_sc_hd__buf_2
vsae sae_src 0 pwl(0 0 1.3n 0 1.45n {{vdd}} 2.4n {{vdd}} 2.55n 0 6.5n 0 6.65n {{vdd}})
xbsae sae_src vss vss vdd vdd sae sky130_fd_sc_hd__buf_2

* keep the log to the trials
.options noinit

.control
set num_threads=1
save v(q) v(dl) v(dlb)
{searches}
.endc
.end
"""

# One search: a read at its own end of the range, then a bisection of the range.
# Each trial runs the conditioning read at xpre and the trial read at x.
SEARCH = """
* search {side}
alterparam xpre={edge}
set x = "{edge}"
set lo = "{low}"
set hi = "{high}"
repeat {trials}
  alterparam xin=$x
  reset
  tran {step} 9n
  meas tran qpre find v(q) at=2.3n
  meas tran qtrial find v(q) at=8.9n
  meas tran vdl find v(dl) at=6.45n
  meas tran vdlb find v(dlb) at=6.45n
  let vin = vdl - vdlb
  echo "{marker} {side} $x $&qpre $&qtrial $&vin"
  if qtrial > {half}
    set hi = "$x"
  else
    set lo = "$x"
  end
  let mid = ($lo + $hi)/2
  set x = "$&mid"
end
"""


def searches(vdd):
    text = ""
    for side, edge in ((0, -RANGE), (1, RANGE)):
        text += SEARCH.format(
            side=side, edge=edge, low=-RANGE, high=RANGE, trials=STEPS + 1, half=vdd / 2, marker=offset.MARKER, step=STEP
        )
    return text


def main():
    corner = spice.signoff_corner()
    print(f"offset: aurt_sense at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, seed {corner.seed or 'none'}")

    # simulate both searches in one run, so that they share the mismatch draw
    deck = corner.folder / "offset.sp"
    deck.write_text(DECK.format(includes=corner.includes(), searches=searches(corner.vdd)))
    start = time.monotonic()
    log = spice.run(deck)
    print(f"offset: ngspice took {time.monotonic() - start:.1f} s")

    # find the threshold
    trials = offset.parse_trials(log)
    if len(trials) != 2 * (STEPS + 1):
        raise offset.OffsetError(f"{len(trials)} trials, expected {2 * (STEPS + 1)}")
    value = offset.offset(trials, corner.vdd, RESOLUTION)
    print(f"offset: {len(trials)} trials, resolution {1e3 * RESOLUTION:.2f} mV")
    print(f"offset_mv = {1e3 * value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, offset.OffsetError, OSError) as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
