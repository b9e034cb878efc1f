"""Bit cell read noise margin and write margin"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aurt import snm, spice  # noqa: E402

BUTTERFLY_STEP = 0.002
WRITE_STEP = 0.001

DECK = """* AURT bit cell butterfly and write sweep
{includes}
* supplies, wordline and bitlines
vdda vdda 0 {{vdd}}
vwl wl 0 {{vdd}}
vbl bl 0 {{vdd}}
vblb blb 0 {{vdd}}
xcell bl blb wl vdda 0 aurt_bitcell

* loop breakers on the storage nodes
* Each source reaches its node through 1 mOhm while it forces the node and through
* 1 TOhm when released, so both curves and the write sweep share one mismatch draw.
vq q_force 0 0
rq q_force xcell.q 1e12
vqb qb_force 0 0
rqb qb_force xcell.qb 1e12

* start the write sweep from q high
.nodeset v(xcell.q)={{vdd}} v(xcell.qb)=0

* tolerances well below a millivolt on the curves
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set wr_vecnames
set wr_singlescale

* qb against a forced q
alter rq 1e-3
dc vq 0 {vdd} {butterfly_step}
wrdata qb_of_q.txt v(xcell.q) v(xcell.qb)

* q against a forced qb
alter rq 1e12
alter rqb 1e-3
dc vqb 0 {vdd} {butterfly_step}
wrdata q_of_qb.txt v(xcell.qb) v(xcell.q)

* bl swept down with blb high
alter rqb 1e12
dc vbl {vdd} 0 -{write_step}
wrdata write.txt v(bl) v(xcell.q) v(xcell.qb)
.endc
.end
"""


def check_sweep(table, start, stop, step, path):
    sweep = table["v-sweep"]
    if abs(sweep[0] - start) > step / 2 or abs(sweep[-1] - stop) > step / 2:
        raise spice.SpiceError(f"{path} covers {sweep[0]:g} to {sweep[-1]:g} V, not {start:g} to {stop:g} V")
    return table


def main():
    corner = spice.signoff_corner()
    vdd = corner.vdd
    print(f"snm: bit cell at {corner.name}, {vdd:g} V, {corner.temp:g} C, seed {corner.seed or 'none'}")

    # simulate
    deck = corner.folder / "snm.sp"
    deck.write_text(
        DECK.format(includes=corner.includes(), vdd=vdd, butterfly_step=BUTTERFLY_STEP, write_step=WRITE_STEP)
    )
    spice.run(deck)

    # read the three sweeps
    forward = check_sweep(spice.read_table(corner.folder / "qb_of_q.txt"), 0, vdd, BUTTERFLY_STEP, "qb_of_q.txt")
    backward = check_sweep(spice.read_table(corner.folder / "q_of_qb.txt"), 0, vdd, BUTTERFLY_STEP, "q_of_qb.txt")
    write = check_sweep(spice.read_table(corner.folder / "write.txt"), vdd, 0, WRITE_STEP, "write.txt")

    # the sweep ends come from SIGNOFF_VDD and the supplies from the header, so check they agree
    held = backward["v(xcell.q)"][0]
    if abs(held - vdd) > 0.01:
        raise spice.SpiceError(f"q holds {held:.3f} V with qb at 0, but the corner's supply is {vdd:g} V")

    # measure
    q_low, q_high = snm.butterfly_lobes(
        forward["v(xcell.q)"], forward["v(xcell.qb)"], backward["v(xcell.qb)"], backward["v(xcell.q)"]
    )
    print(f"snm: lobes {1e3 * q_low:.1f} mV with q low, {1e3 * q_high:.1f} mV with q high")
    margin = snm.write_margin(write["v(bl)"], write["v(xcell.q)"], write["v(xcell.qb)"])
    print(f"snm_mv = {1e3 * min(q_low, q_high):.2f}")
    print(f"write_margin_mv = {1e3 * margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, snm.CurveError, OSError) as error:
        print(f"snm: {error}", file=sys.stderr)
        sys.exit(1)
