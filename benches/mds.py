# ---------------------------------------------------------------------------
# mds.py : sensitivity estimate from detector transients and .noise
# ---------------------------------------------------------------------------
"""Command bench for the minimum detectable signal.

ngspice devices make no noise in a transient, so the noise of the clocked
receiver is an estimate from .noise: the chain with its clock parked, and
the comparator at its balanced decision bias."""

import os
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mdscalc  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CARRIER_HZ = 433.92e6

# ---------------------------------------------------------------- transients
# The specification's point runs 10 us of carrier. The second point only
# fixes the power-law slope, and the detector settles within 4 us, so 5 us
# of carrier is enough there. Its level may still move by 3 % in the last
# microsecond, because 3 % there moves the estimate by under 0.05 dB. At
# ff_hot the bias lines drift under carrier, and the -56 dBm level falls by
# about 1 % a microsecond after its peak.
POWER_DBM = -50.0
SLOPE_DBM = -56.0
CARRIER_US = {POWER_DBM: 10.0, SLOPE_DBM: 5.0}
SETTLE_LIMIT = {POWER_DBM: 0.01, SLOPE_DBM: 0.03}
CARRIER_START_US = 0.2
AVERAGE_PERIODS = 40        # whole carrier periods, so the ripple cancels
SETTLE_LOOKBACK_US = 1.0

# ---------------------------------------------------------------- noise band
# The high-pass of bbamp2 is its switched capacitor, which is open with the
# clock parked. The integral therefore starts at the switched-capacitor
# corner, f_clk Csw / (2 pi Cf), about 4 kHz. A brick wall there gives the
# same integral as a first-order corner for 1/f noise, and for white noise
# it counts (pi/2 - 1) times the corner, about 2.3 kHz, of extra bandwidth,
# so it errs on the pessimistic side.
BAND_LOW = 4e3
BAND_HIGH = 100e6           # far above the chain's own low-pass
CHAIN_POINTS = 20           # per decade

# The comparator is judged at 1/(2 t_int), with t_int measured from the clock
# rise to the moment the on/op common mode has fallen by this fraction of
# vdd, when the cross-coupled pair takes over from the input pair.
REGENERATION_DROP = 0.05
COMPARATOR_POINTS = 20      # per decade
COMPARATOR_MID_CODE = "0 vdd vdd vdd vdd vdd"    # code 31, 31 units on xp and 32 on xn

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


# ---------------------------------------------------------------- deck pieces
def includes(env):
    return f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"


# bbamp1's bleeds run at a few pA, so the default 1 pS gmin steps fail to find
# the operating point of any deck that holds it at ss_cold.
BLEED_GMIN = ".option gmin=1e-15\n"


def bias_check(checks):
    """Control lines that quit with status 1 unless every check holds."""
    lines = ["let op_ok = 1"]
    for condition, message in checks:
        lines += [f"if {condition}", "else", "  let op_ok = 0", f'  echo "op check failed: {message}"', "end"]
    lines += ["if op_ok = 0", "  print all", "  quit 1", "end"]
    return "\n".join(lines)


CHAIN_CHECKS = [
    ("v(vref) > 0.2 & v(vref) < 0.8", "vref"),
    ("v(vbn) > v(vref) + 0.1", "vbn"),
    ("v(vcm) > 0.4*vdd_now & v(vcm) < 0.6*vdd_now", "vcm"),
    ("v(a1) > 0.2*vdd_now & v(a1) < 0.8*vdd_now", "a1"),
]


def transient_deck(env, dbm):
    amplitude = mdscalc.open_circuit_amplitude(dbm)
    start = CARRIER_START_US
    stop = start + 0.05 + CARRIER_US[dbm]
    window = AVERAGE_PERIODS / CARRIER_HZ * 1e6
    return f"""* mds detector transient at {dbm:g} dBm
{includes(env)}{BLEED_GMIN}.include {ROOT}/benches/match.spice

* ---------------------------------------------------------------- supplies and bias
Vdd      vdd  0 {{vdd}}
Iref     vdd  iref 10n
Xbias    iref ib_det ib_amp1 ib_amp2 ib_cmp vcm vdd 0 bias
Xdetbias ib_det vref vbn vbp 0 vdd 0 detbias
Vhamp2   ib_amp2 vdd 0
Vhcmp    ib_cmp  vdd 0

* ---------------------------------------------------------------- detector and its load
Xdet     rf outp outn vref vbn vbp vdd 0 detector
Xamp1    outn outp a1 vcm ib_amp1 vdd 0 bbamp1
* Stand-in for the bbamp2 input, 108 fF to its virtual ground. It loads only
* bbamp1, and it keeps the clock logic out of a long RF run.
XCa1     a1 vcm cap_cmim w=8.49u l=8.49u

* ---------------------------------------------------------------- RF source
Venv     env 0 pwl(0 0 {start}u 0 {start + 0.05:.2f}u {amplitude:.6e} {stop:.2f}u {amplitude:.6e})
Brf      rfs 0 v = v(env)*sin(2*pi*{CARRIER_HZ:.6g}*time)
Rsrc     rfs src 50
Xmatch   src rf match

.control
set num_threads=1
op
let vdd_now = v(vdd)
{bias_check(CHAIN_CHECKS)}

* Trapezoidal integration with no maximum step, because gear damps the
* high-Q match.
option method=trap
save v(outp) v(outn)
tran 20n {stop:.2f}u
let vd = v(outp) - v(outn)

let base = 1e30
let final = 1e30
let earlier = 1e30
meas tran base avg vd from=0.05u to={start}u
meas tran final avg vd from={stop - window:.5f}u to={stop:.2f}u
meas tran earlier avg vd from={stop - SETTLE_LOOKBACK_US - window:.5f}u to={stop - SETTLE_LOOKBACK_US:.5f}u
if base < 1e29 & final < 1e29 & earlier < 1e29
  let detector_v = final - base
  let settle_v = final - earlier
  echo "detector_v = $&detector_v"
  echo "settle_v = $&settle_v"
end
.endc
.end
"""


def noise_deck(env):
    return f"""* mds chain gain and noise with the clock parked low
{includes(env)}{BLEED_GMIN}.include {ROOT}/benches/match.spice

* ---------------------------------------------------------------- chain
Vdd      vdd  0 {{vdd}}
Iref     vdd  iref 10n
Xbias    iref ib_det ib_amp1 ib_amp2 ib_cmp vcm vdd 0 bias
Xdetbias ib_det vref vbn vbp 0 vdd 0 detbias
Xdet     rf outp outn vref vbn vbp vdd 0 detector
Xamp1    outn outp a1 vcm ib_amp1 vdd 0 bbamp1
Xamp2    a1 a2 ref vcm clk 0 ib_amp2 vdd 0 bbamp2
Xcmp     a2 ref clk dout xp xn ib_cmp vdd 0 strongarm
Xdac     xp xn vdd 0 0 0 0 0 vdd 0 trimdac

* Clock held low: the sample switch of bbamp2 conducts and the dump switch
* is off, so the high-pass element is out of the loop.
Vclk     clk 0 0
Rsrc     src 0 50
Xmatch   src rf match

* AC drive for the gain, opposite currents into the two outputs
Iinp     0 outp dc 0 ac 0.5
Iinn     outn 0 dc 0 ac 0.5

.control
set num_threads=1
op
let vdd_now = v(vdd)
{bias_check(CHAIN_CHECKS + [("v(a2) > 0.2*vdd_now & v(a2) < 0.8*vdd_now", "a2"),
                              ("v(ref) > 0.2*vdd_now & v(ref) < 0.8*vdd_now", "ref")])}

* The comparator decides on a2 - ref, so the replica's own noise counts.
ac dec 20 1k 100Meg
let g = mag((v(a2) - v(ref)) / (v(outp) - v(outn)))
let g20k = -1
meas ac g20k find g at=20k
if g20k > 0
  echo "gain = $&g20k"
end

noise v(a2, ref) Iinp dec {CHAIN_POINTS} {BAND_LOW:g} {BAND_HIGH:g}
setplot noise2
let chain_v2 = onoise_total^2
echo "chain_v2 = $&chain_v2"
.endc
.end
"""


def comparator_common(env):
    return f"""{includes(env)}
Vdd      vdd  0 {{vdd}}
Iref     vdd  iref 10n
Xbias    iref ib_det ib_amp1 ib_amp2 ib_cmp vcm vdd 0 bias
Vhdet    ib_det  vdd 0
Vhamp1   ib_amp1 vdd 0
Vhamp2   ib_amp2 vdd 0
Xdac     xp xn {COMPARATOR_MID_CODE} vdd 0 trimdac
"""


def comparator_noise_deck(env, enbw):
    start = mdscalc.decade_start(BAND_LOW, enbw, COMPARATOR_POINTS)
    return f"""* mds comparator noise at its decision bias
{comparator_common(env)}
* Clock high and equal inputs. The static solution is the balanced point of
* the latch, with the input pair in saturation at its integration current.
Vclk     clk 0 {{vdd}}
Vin      inp vcm dc 0 ac 1
Xcmp     inp vcm clk dout xp xn ib_cmp vdd 0 strongarm

.control
set num_threads=1
op
let vdd_now = v(vdd)
let pair_vds = @n.xcmp.xminp.nsg13_lv_nmos[vds]
let pair_vdsat = @n.xcmp.xminp.nsg13_lv_nmos[vdss]
{bias_check([
    ("v(vcm) > 0.4*vdd_now & v(vcm) < 0.6*vdd_now", "vcm"),
    ("abs(v(xp) - v(xn)) < 1m", "xp and xn balanced"),
    ("abs(v(xcmp.on) - v(xcmp.op)) < 1m", "on and op balanced"),
    ("pair_vds > pair_vdsat", "input pair in saturation"),
])}
noise v(xp, xn) Vin dec {COMPARATOR_POINTS} {start:.9g} {enbw * (1 + 1e-6):.9g}
setplot noise2
let comparator_v2 = inoise_total^2
echo "comparator_v2 = $&comparator_v2"
.endc
.end
"""


def comparator_timing_deck(env):
    return f"""* mds comparator integration time
{comparator_common(env)}
* One clock rise from the bench clock source, inputs equal at vcm
Vck      ckp 0 pulse(0 {{vdd}} 1u 20n 20n 2.48u 5u)
Rck      ckp clk 1k
Xcmp     vcm vcm clk dout xp xn ib_cmp vdd 0 strongarm

.control
set num_threads=1
option method=gear
save v(vdd) v(clk) v(xcmp.on) v(xcmp.op)
tran 2n 2.5u 0 5n
let vdd_now = v(vdd)[0]
let half = vdd_now/2
let drop = (1 - {REGENERATION_DROP})*vdd_now
let cm = (v(xcmp.on) + v(xcmp.op))/2
let t_clock = -1
let t_regen = -1
meas tran t_clock when v(clk)=$&half rise=1
meas tran t_regen when cm=$&drop fall=1 from=1u
if t_clock > 0 & t_regen > t_clock
  let t_int = t_regen - t_clock
  echo "t_int = $&t_int"
end
.endc
.end
"""


# ---------------------------------------------------------------- running
class Runner:
    """Runs decks, two at a time, and stops the rest once one fails."""

    def __init__(self, folder):
        self.folder = folder
        self.lock = threading.Lock()
        self.running = {}
        self.failed = None

    def run(self, name, text):
        with self.lock:
            if self.failed:
                raise BenchError(self.failed)
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        log = self.folder / f"{name}.log"
        with open(log, "w") as out:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder,
                                       stdout=out, stderr=subprocess.STDOUT)
            with self.lock:
                self.running[name] = process
            try:
                process.wait(timeout=1800)
            except subprocess.TimeoutExpired:
                process.kill()
                process.wait()
            with self.lock:
                del self.running[name]
        output = log.read_text(errors="replace")
        problem = None
        if process.returncode != 0:
            problem = f"exit {process.returncode}"
        else:
            problem = mdscalc.simulation_problem(output)
        if problem:
            self.stop_all(f"ngspice failed on {name} ({problem}), see {log}")
            raise BenchError(self.failed)
        return output

    def stop_all(self, reason):
        """Kills the decks still running. The first reason given is kept."""
        with self.lock:
            self.failed = self.failed or reason
            for process in self.running.values():
                if process.poll() is None:
                    process.kill()


def write_spiceinit(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {pdk / name}\n" for name in OSDI))


def estimate(env):
    folder = Path(env["SIGNOFF_DIR"])
    write_spiceinit(folder)
    runner = Runner(folder)

    # The long -50 dBm transient takes one slot. The short decks go first in
    # the other, so that a failed operating point stops the run early.
    def short_decks():
        timing = mdscalc.read_figures(runner.run("comparator_timing", comparator_timing_deck(env)), ["t_int"])
        enbw = mdscalc.noise_bandwidth(timing["t_int"], BAND_LOW)
        comparator = mdscalc.read_figures(runner.run("comparator_noise", comparator_noise_deck(env, enbw)),
                                          ["comparator_v2"])
        chain = mdscalc.read_figures(runner.run("chain_noise", noise_deck(env)), ["gain", "chain_v2"])
        slope = mdscalc.read_figures(runner.run("tran56", transient_deck(env, SLOPE_DBM)), ["detector_v", "settle_v"])
        return timing, enbw, comparator, chain, slope

    def long_deck():
        return mdscalc.read_figures(runner.run("tran50", transient_deck(env, POWER_DBM)), ["detector_v", "settle_v"])

    with ThreadPoolExecutor(max_workers=2) as pool:
        long_job = pool.submit(long_deck)
        short_job = pool.submit(short_decks)
        try:
            timing, enbw, comparator, chain, slope = short_job.result()
            point = long_job.result()
        except Exception as error:
            runner.stop_all(str(error))
            raise BenchError(runner.failed) from error

    for dbm, level in ((POWER_DBM, point), (SLOPE_DBM, slope)):
        mdscalc.check_settled(level["detector_v"], level["settle_v"], SETTLE_LIMIT[dbm])

    noise_rms = mdscalc.total_noise(chain["chain_v2"], comparator["comparator_v2"])
    mds = mdscalc.mds_dbm(POWER_DBM, point["detector_v"], SLOPE_DBM, slope["detector_v"],
                          chain["gain"], noise_rms)
    snr = mdscalc.snr_db(point["detector_v"], chain["gain"], noise_rms)

    figures = {
        "detector_50_uv": 1e6 * point["detector_v"],
        "detector_56_uv": 1e6 * slope["detector_v"],
        "settle_50_pct": 100 * point["settle_v"] / point["detector_v"],
        "settle_56_pct": 100 * slope["settle_v"] / slope["detector_v"],
        "gain": chain["gain"],
        "chain_noise_uv": 1e6 * chain["chain_v2"] ** 0.5,
        "t_int_ns": 1e9 * timing["t_int"],
        "comparator_enbw_khz": 1e-3 * enbw,
        "comparator_noise_uv": 1e6 * comparator["comparator_v2"] ** 0.5,
        "noise_uv": 1e6 * noise_rms,
        "snr_50_db": snr,
        "mds_dbm": mds,
    }
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = children.ru_utime + children.ru_stime
    return figures


def main():
    try:
        figures = estimate(environment())
    except (BenchError, ValueError) as error:
        print(f"mds: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
