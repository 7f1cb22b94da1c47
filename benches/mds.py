# ---------------------------------------------------------------------------
# mds.py : sensitivity estimate from detector transients and .noise
# ---------------------------------------------------------------------------
"""Command bench. Runs in the project root under signoff, which sets the
SIGNOFF_* variables, and prints mds_dbm and the figures behind it."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mdscalc  # noqa: E402

ROOT = Path.cwd()
POWERS_DBM = (-50.0, -56.0)
BAND_LOW = 4e3          # high-pass corner of bbamp2
BAND_HIGH = 10e6        # far above the low-pass, so the chain sets the band
COMPARATOR_ENBW = 1e6   # 1 / (2 t_int) for an integration time of 0.5 us

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"mds: not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def common(env):
    return f"""\
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT}/benches/match.spice

Vdd     vdd   0 {{vdd}}
Iref    vdd   iref 10n
Xbias    iref ib_det ib_amp1 ib_amp2 ib_cmp vcm vdd 0 bias
Xdetbias ib_det vref vbn vbp vdd 0 detbias
Xdet     rf outp outn vref vbn vbp vdd 0 detector
Xamp1    outn outp a1 vcm ib_amp1 vdd 0 bbamp1
Xamp2    a1 a2 vcm clk ib_amp2 vdd 0 bbamp2
Xcmp     a2 vcm clk dout xp xn ib_cmp vdd 0 strongarm
Xdac     xp xn vdd 0 0 0 0 0 vdd 0 trimdac
"""


def transient_deck(env, dbm):
    amplitude = mdscalc.open_circuit_amplitude(dbm)
    return f"""* mds transient at {dbm:g} dBm
{common(env)}
* clock held low, so the switched capacitor stays in one phase
Vclk    clk 0 0
Venv    env 0 pwl(0 0 0.2u 0 0.25u {amplitude:.6e} 10.25u {amplitude:.6e})
Brf     rfs 0 v = v(env)*sin(2*pi*433.92e6*time)
Rsrc    rfs src 50
Xmatch  src rf match

.control
set num_threads=1
option method=gear
save v(outp) v(outn)
tran 10n 10.25u
let vd = v(outp) - v(outn)
meas tran base avg vd from=0.05u to=0.2u
meas tran final avg vd from=10.15u to=10.25u
let detector_v = final - base
echo "detector_v = $&detector_v"
.endc
.end
"""


def noise_deck(env):
    return f"""* mds gain and noise of the chain
{common(env)}
* clock held low, so the switched capacitor stays in one phase
Vclk    clk 0 0
Rsrc    src 0 50
Xmatch  src rf match
Iinp    0 outp dc 0 ac 0.5
Iinn    outn 0 dc 0 ac 0.5

.control
set num_threads=1
op
ac dec 20 1k 10Meg
let g = mag((v(a2) - v(vcm)) / (v(outp) - v(outn)))
meas ac gain find g at=20k
echo "gain = $&gain"
noise v(a2, vcm) Iinp dec 20 {BAND_LOW:g} {BAND_HIGH:g}
setplot noise2
let chain_v2 = onoise_total^2
echo "chain_v2 = $&chain_v2"
.endc
.end
"""


def comparator_deck(env):
    return f"""* mds comparator noise at its decision bias
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}

Vdd     vdd   0 {{vdd}}
Iref    vdd   iref 10n
* the sinks this deck does not use are held at vdd
Xbias   iref vdd vdd vdd ib_cmp vcm vdd 0 bias
* clock high and equal inputs: the balanced point of the integration phase
Vclk    clk 0 {{vdd}}
Vin     inp vcm dc 0 ac 1
Xcmp    inp vcm clk dout xp xn ib_cmp vdd 0 strongarm
Xdac    xp xn vdd 0 0 0 0 0 vdd 0 trimdac

.control
set num_threads=1
op
noise v(xp, xn) Vin dec 20 {BAND_LOW:g} {COMPARATOR_ENBW:g}
setplot noise2
let comparator_v2 = inoise_total^2
echo "comparator_v2 = $&comparator_v2"
.endc
.end
"""


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, timeout=1800)
    output = log.read_text()
    if result.returncode != 0:
        raise SystemExit(f"mds: ngspice failed on {name} (exit {result.returncode}), see {log}")
    return output


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {pdk / name}\n" for name in OSDI))

    jobs = {f"tran{i}": transient_deck(env, dbm) for i, dbm in enumerate(POWERS_DBM)}
    jobs["noise"] = noise_deck(env)
    jobs["comparator"] = comparator_deck(env)
    with ThreadPoolExecutor(max_workers=2) as pool:
        outputs = dict(zip(jobs, pool.map(lambda item: run(folder, *item), jobs.items())))

    v1 = mdscalc.read_figures(outputs["tran0"], ["detector_v"])["detector_v"]
    v2 = mdscalc.read_figures(outputs["tran1"], ["detector_v"])["detector_v"]
    chain = mdscalc.read_figures(outputs["noise"], ["gain", "chain_v2"])
    comparator = mdscalc.read_figures(outputs["comparator"], ["comparator_v2"])

    noise_rms = (chain["chain_v2"] + comparator["comparator_v2"]) ** 0.5
    mds = mdscalc.mds_dbm(POWERS_DBM[0], v1, POWERS_DBM[1], v2, chain["gain"], noise_rms)

    print(f"detector_50_uv = {1e6 * v1:.4g}")
    print(f"detector_56_uv = {1e6 * v2:.4g}")
    print(f"gain = {chain['gain']:.4g}")
    print(f"chain_noise_uv = {1e6 * chain['chain_v2'] ** 0.5:.4g}")
    print(f"comparator_noise_uv = {1e6 * comparator['comparator_v2'] ** 0.5:.4g}")
    print(f"mds_dbm = {mds:.3f}")


if __name__ == "__main__":
    main()
