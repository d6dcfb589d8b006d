"""Driver of the noise budget (benches/lib/noise_budget.py) under signoff, for trying it at one
corner; it is not a signoff bench of the project (the model's bench calls noise_budget.run).

Run by a temporary [[bench]] (command `.venv/bin/python benches/noise/driver.py`, every leaf
cell in `cell`) as `signoff sim signoff/rotrak.toml noise --corner tt --at ndiv=24 --out
build/noise`. It takes the codes of the band plan's ring at tt: N = 24 band 6, pump code 34 (the
loop bench's presets, README "Results"), Kd -197 ps/V (S = -1.22 /V at 6.181 GHz, the osc bench's
figure in circuits/ring.sp); N = 16 band 14, code 33, Kd -309 ps/V (S = -1.27 /V at 4.104 GHz,
same source). The model bench passes its own (the logic's codes, the model's Kd and filter).
NOISE_BAND, NOISE_ICP, NOISE_KD_PS_PER_V and NOISE_RTRIM override them, and NOISE_RING_VCTRL
(V) takes the ring's ISF and noise at that control voltage instead of the mid (rtrim reaches the
filter when the netlist's lpf has the trim ports r0..r4, as the present one has; by default 12,
the logic's trim code at tt in the CI run of 2026-12-19, README). Prints the figures
as `name = number` and writes phase_noise.png in SIGNOFF_DIR; exits 1 when a simulation fails.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from benches.lib import noise_budget as nb  # noqa: E402
from benches.lib import spice  # noqa: E402

PRESETS = {24: (6, 34, -197e-12), 16: (14, 33, -309e-12)}


def main():
    spice.env_corner()
    ndiv = int(round(float(os.environ.get("SIGNOFF_NDIV", "24"))))
    band, icp, kd = PRESETS[ndiv]
    band = int(os.environ.get("NOISE_BAND", band))
    icp = int(os.environ.get("NOISE_ICP", icp))
    kd = float(os.environ.get("NOISE_KD_PS_PER_V", kd * 1e12)) * 1e-12
    rtrim = int(os.environ.get("NOISE_RTRIM", 12))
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
