#!/usr/bin/env python3
"""Writes benches/tdc.sp, the tdc bench (python3 benches/tdc_deck.py)."""
import pathlib

PERIOD = 10e-9
FIRST = 2e-9
EDGE_REF, EDGE_DIV = 100e-12, 60e-12
RECEIVER = 0.1e-9     # until the calibration run has measured the receiver
WINDOW_PERIODS = 1
CAL_END = 14.5e-9

# stop after the received start: the fine sweep, then a stop before the start, stops past the
# range, a late stop and a missing one (None)
SWEEP = [0.03e-9 + 0.08e-9 * k for k in range(12)] + [1e-9]
SPECIAL = [-0.3e-9, 1.04e-9, 1.25e-9, 3.2e-9, None]
OUTPUTS = ([f"arb{i}" for i in range(14)] + [f"lap{i}" for i in range(5)] + ["done", "sat_hi", "sat_lo"]
           + [f"cs{i}" for i in range(13)] + [f"cf{i}" for i in range(13)])


def pwl(points, shift=""):
    text = " ".join(f"{{{t * 1e9:.3f}n{shift}}} {v}" if shift else f"{t * 1e9:.3f}n {v}" for t, v in points)
    words, lines, line = text.split(), [], "+"
    for word in words:
        if len(line) + len(word) > 95:
            lines.append(line)
            line = "+"
        line += " " + word
    return "\n".join(lines + [line])


def sources():
    intervals = [None] + SWEEP + SPECIAL
    ref, div = [(0, "0")], [(0, "0")]
    for k, interval in enumerate(intervals):
        t0 = FIRST + PERIOD * k
        high = 0.45 * PERIOD if k % 2 else 0.55 * PERIOD
        ref += [(t0 - EDGE_REF / 2, "0"), (t0 + EDGE_REF / 2, "{vdd}"),
                (t0 + high - EDGE_REF / 2, "{vdd}"), (t0 + high + EDGE_REF / 2, "0")]
        if k == 0:
            interval = 0.5e-9
        if interval is not None:
            ts = t0 + interval
            div += [(ts - EDGE_DIV / 2, "0"), (ts + EDGE_DIV / 2, "{vdd}"),
                    (ts + 4e-9 - EDGE_DIV / 2, "{vdd}"), (ts + 4e-9 + EDGE_DIV / 2, "0")]
    return ref, div, FIRST + PERIOD * len(intervals)


def main():
    ref, div, end = sources()
    deck = TEMPLATE.format(ref=pwl(ref), div=pwl(div, "+rxd"), first=FIRST * 1e9, rxd0=RECEIVER * 1e9, end=end * 1e9, cal_end=CAL_END * 1e9,
                           win_on=(FIRST + 0.3e-9) * 1e9, win_off=(FIRST + 0.3e-9 + WINDOW_PERIODS * PERIOD) * 1e9,
                           window=WINDOW_PERIODS * PERIOD * 1e9, count_at=(CAL_END - 0.5e-9) * 1e9,
                           win_on_e=(FIRST + 0.36e-9) * 1e9, win_off_e=(FIRST + 0.36e-9 + WINDOW_PERIODS * PERIOD) * 1e9,
                           loads="\n".join(f"x{n}load {n} 0 cparasitic C=6f" for n in OUTPUTS),
                           cs=" + ".join(f"{1 << i}*(v(cs{i}) gt 0.6)" for i in range(13)),
                           cf=" + ".join(f"{1 << i}*(v(cf{i}) gt 0.6)" for i in range(13)),
                           word_a=" + ".join(f"{1 << i}*(v(arb{i}) gt 0.6)" for i in range(14)),
                           word_b=" + ".join(f"{1 << i}*(v(lap{i}) gt 0.6)" for i in range(5))
                           + " + 32*(v(sat_hi) gt 0.6) + 64*(v(sat_lo) gt 0.6)")
    (pathlib.Path(__file__).resolve().parent / "tdc.sp").write_text(deck)


TEMPLATE = """tdc: vernier ring tdc, calibration counts and a sweep from 0 to 1.1 ns, start through the receiver

* written by benches/tdc_deck.py. a calibration run first: both rings free-run and count their
* periods over a {window:.0f} ns window. then the sweep: the first period arms the tdc, then one
* conversion per 10 ns reference period, the stop delay changing each period and the reference
* duty alternating 45 and 55 %; then a stop before the start, stops past the range, a late stop
* and a missing stop. the lap limit is the logic's, ceil(1.1 ns / (7 step)), from the first run.
.param calon=1 lim0=0 lim1=0 lim2=0 lim3=0 lim4=0 rxd={rxd0:.2f}n

vdd vdd 0 {{vdd}}
vddref vddref 0 {{vdd}}

* reference: 1.2 V cmos from 50 ohm, 100 ps edges
vref refsrc 0 pwl(
{ref})
rref refsrc ref_in 50
xref vddref 0 ref_in ref_clk refrx
* the logic's clock tree on ref_clk
xrefload ref_clk 0 cparasitic C=20f

* stop: a divider-like cmos edge, 60 ps, from 500 ohm, timed from the received start (rxd)
vdiv divsrc 0 pwl(
{div})
rdiv divsrc stop 500

* lap limit, calibration and count window from the logic, 2 kohm outputs; cal also clears
* the tdc for the first 1.5 ns of each run
vlim0 lim0s 0 {{vdd*lim0}}
vlim1 lim1s 0 {{vdd*lim1}}
vlim2 lim2s 0 {{vdd*lim2}}
vlim3 lim3s 0 {{vdd*lim3}}
vlim4 lim4s 0 {{vdd*lim4}}
vcal cals 0 pwl(0 {{vdd}} 1.5n {{vdd}} 1.6n {{vdd*calon}})
vwin wins 0 pwl(0 0 {win_on:.3f}n 0 {win_on_e:.3f}n {{vdd*calon}} {win_off:.3f}n {{vdd*calon}} {win_off_e:.3f}n 0)
rlim0 lim0s lim0 2k
rlim1 lim1s lim1 2k
rlim2 lim2s lim2 2k
rlim3 lim3s lim3 2k
rlim4 lim4s lim4 2k
rcal cals cal 2k
rwin wins win 2k

xtdc vdd 0 ref_clk stop lim0 lim1 lim2 lim3 lim4 cal win
+ arb0 arb1 arb2 arb3 arb4 arb5 arb6 arb7 arb8 arb9 arb10 arb11 arb12 arb13
+ lap0 lap1 lap2 lap3 lap4 done sat_hi sat_lo
+ cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12
+ cf0 cf1 cf2 cf3 cf4 cf5 cf6 cf7 cf8 cf9 cf10 cf11 cf12 tdc

* the logic's registers on every output: a flip-flop input and 20 um of wire each
{loads}
.include $ROOT/spice/tdc.sp
.option rshunt=1e12 klu trtol=1

.control
listing e > stress.lst
* calibration: both rings free-run; their periods give the step, (T_slow - T_fast) / 14, and
* the counters count them over the window
tran 100p {cal_end:.1f}n 0 100p uic
write stress.raw
shell python3 $ROOT/benches/stress.py add
meas tran ts_a when v(xtdc.xcore.s3)=0.6 rise=3
meas tran ts_b when v(xtdc.xcore.s3)=0.6 rise=13
meas tran tf_a when v(xtdc.xcore.f3)=0.6 rise=3
meas tran tf_b when v(xtdc.xcore.f3)=0.6 rise=13
let t_slow = (ts_b-ts_a)/10
let t_fast = (tf_b-tf_a)/10
let cs = {cs}
let cf = {cf}
let count_s = cs[length(cs)-1]
let count_f = cf[length(cf)-1]
* the receiver's delay, so that each stop lands at its interval after the received start
meas tran t_rx when v(ref_clk)=0.6 rise=1
let rx_delay = t_rx - {first:.3f}e-9
let rx_delay_ps = rx_delay*1e12
echo "tdc_rx_delay_ps = $&rx_delay_ps"
alterparam rxd = $&rx_delay
meas tran done_max max v(done) from=2n to={cal_end:.1f}n
* lap limit of the logic: ceil(1.1 ns / (7 step))
let lim_count = ceil(1.1e-9/(7*(t_slow-t_fast)/14))
let bits = lim_count
echo "$&t_slow $&t_fast $&lim_count $&count_s $&count_f {window:.1f}e-9 $&done_max" > tdc_cal.txt
alterparam calon=0
if bits % 2 = 1
  alterparam lim0=1
end
let bits = floor(bits/2)
if bits % 2 = 1
  alterparam lim1=1
end
let bits = floor(bits/2)
if bits % 2 = 1
  alterparam lim2=1
end
let bits = floor(bits/2)
if bits % 2 = 1
  alterparam lim3=1
end
let bits = floor(bits/2)
if bits % 2 = 1
  alterparam lim4=1
end
reset
* the sweep
tran 100p {end:.1f}n 0 100p uic
write stress.raw
shell python3 $ROOT/benches/stress.py add
meas tran i_tdc avg i(vdd) from=2n to={end:.1f}n
let supply = v(vdd)
let tdc_power_mw = -i_tdc*supply[0]*1e3
echo "tdc_power_mw = $&tdc_power_mw"
let start = v(ref_clk)
let stopin = v(stop)
let fin = v(done)
let word_a = {word_a}
let word_b = {word_b}
wrdata tdc_wave.txt start stopin fin word_a word_b
shell python3 $ROOT/benches/stress.py report
.endc
.end
"""


if __name__ == "__main__":
    main()
