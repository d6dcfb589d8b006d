"""Driver of the noise budget (benches/lib/noise_budget.py) under signoff, for trying it at one
corner; it is not a signoff bench of the project (the model's bench calls noise_budget.run).

Run by a temporary [[bench]] (command `.venv/bin/python benches/noise/driver.py`, every leaf
cell in `cell`) as `signoff sim signoff/rotrak.toml noise --corner tt --at ndiv=24 --out
build/noise`, with its inputs in the environment, every one required (a missing one fails; no
default stands in for a code): NOISE_BAND, NOISE_ICP (pump code), NOISE_KD_PS_PER_V (the ring's
period change per volt at that band, negative) and NOISE_RTRIM (the filter's trim code), e.g.
the loop bench's presets at the corner; NOISE_RING_VCTRL (V, optional) takes the ring's ISF and
noise at that control voltage instead of the forced mid level. The model bench passes its own
(the logic's codes, the model's Kd and filter). Prints the figures
as `name = number` and writes phase_noise.png in SIGNOFF_DIR; exits 1 when a simulation fails.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from benches.lib import noise_budget as nb  # noqa: E402
from benches.lib import spice  # noqa: E402

NEEDED = ("SIGNOFF_NDIV", "NOISE_BAND", "NOISE_ICP", "NOISE_KD_PS_PER_V", "NOISE_RTRIM")


def main():
    spice.env_corner()
    missing = [k for k in NEEDED if not os.environ.get(k)]
    if missing:
        raise nb.NoiseError("the driver's inputs are missing: " + ", ".join(missing))
    ndiv = int(round(float(os.environ["SIGNOFF_NDIV"])))
    band = int(os.environ["NOISE_BAND"])
    icp = int(os.environ["NOISE_ICP"])
    kd = float(os.environ["NOISE_KD_PS_PER_V"]) * 1e-12
    rtrim = int(os.environ["NOISE_RTRIM"])
    work = os.environ["SIGNOFF_DIR"]
    logf = open(os.path.join(work, "noise_budget.txt"), "w")

    def log(msg):
        print(msg)
        logf.write(msg + "\n")
        logf.flush()

    log(f"noise budget driver: corner {os.environ['SIGNOFF_CORNER']}, N {ndiv}, band {band}, "
        f"code {icp}, Kd {kd * 1e12:.1f} ps/V, rtrim {rtrim}")
    v_ring = os.environ.get("NOISE_RING_VCTRL")
    r = nb.run(work, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
               float(os.environ["SIGNOFF_VDD"]), ndiv, band, icp, rtrim, kd, log=log,
               corner=os.environ["SIGNOFF_CORNER"],
               ring_vctrl=float(v_ring) if v_ring else None)
    for name, v in r["top_ring_devices"]:
        log(f"ring device {name}: {100 * v[0] / r['ring_white_rate']:.1f} % of the white rate, "
            f"{100 * v[1] / max(r['ring_flicker_rate'], 1e-300):.1f} % of the flicker rate")
    print(f"jitter_ps = {r['jitter_ps']:.5g}")
    for k, v in r["share_pct"].items():
        print(f"share_{k}_pct = {v:.4g}")
    for k, v in r["jitter_ps_by_source"].items():
        print(f"jitter_{k}_ps = {v:.5g}")
    for k in ("l_1mhz_dbc", "l_10mhz_dbc", "ring_free_l_1mhz_dbc", "ring_free_l_10mhz_dbc",
              "ring_period_jitter_fs", "ring_freq_ghz", "isf_floor_rms_fs", "isf_floor_max_fs",
              "isf_step_rms_fs", "isf_step_max_fs", "isf_lin_worst_pct", "isf_kicks",
              "pfd_on_ps", "pump_up_ua", "vmid_v", "ring_vctrl_v", "loop_radius",
              "kd_half_jitter_ps",
              "kd_half_icp", "ring_white_jitter_ps", "ring_flicker_jitter_ps", "isf_uniform_white_ratio",
              "ring_white_hf_ratio", "ring_dc_stepped", "minutes"):
        print(f"{k} = {r[k]:.6g}")
    print(f"trim_ports = {int(r['trim_ports'])}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (nb.NoiseError, spice.SimError) as e:
        print(f"noise budget failed: {e}", file=sys.stderr)
        sys.exit(1)
