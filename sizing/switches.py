import math
import os
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# CORNERS
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp": 27, "avdd": 3.3, "dvdd": 1.2},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp": 0, "avdd": 2.7, "dvdd": 1.08},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "temp": 70, "avdd": 3.6, "dvdd": 1.32},
}

# TARGETS
DEAD_NS = 17.0                # geometric middle of 10 to 30 ns
RAMP_CAP = 1.5e-15 * 11.5 ** 2 + 15e-15   # xcr1 plus switch gates and wiring
RPPD_SHEET = 260.0
RPPD_WIDTH_UM = 0.506         # drawn 0.5 um plus the kit's width bias
RAMP_L_UM = 19.0              # segment length of xr1 and xr2 in spice/switches.spice
SWITCH_W_UM, SWITCH_L_UM = 2.0, 0.45


def deck(corner, data):
    settings = CORNERS[corner]
    kit = gmid.KIT
    return f"""switch driver corner run
.lib {kit}/models/cornerMOShv.lib {settings['mos']}
.lib {kit}/models/cornerRES.lib {settings['res']}
.lib {kit}/models/cornerCAP.lib {settings['cap']}
.include {ROOT}/spice/switches.spice
.temp {settings['temp']}
.option method=gear reltol=1e-4
vavdd avdd 0 {settings['avdd']}
vdvdd dvdd 0 {settings['dvdd']}
vcm cm 0 {settings['avdd'] / 2}
vphi1 phi1 0 pulse(0 {settings['dvdd']} 200n 0.5n 0.5n 998n 2000n)
vphi2 phi2 0 pulse(0 {settings['dvdd']} 1200n 0.5n 0.5n 998n 2000n)
vrst rst 0 0
xsw avdd dvdd 0 cm cm ca cb phi1 phi2 rst switches
irep 0 grep {100e-9 * SWITCH_W_UM / SWITCH_L_UM}
xrep grep grep cm 0 sg13_hv_nmos w={SWITCH_W_UM}u l={SWITCH_L_UM}u ng=1
vron dron cm 10m
xron dron avdd cm 0 sg13_hv_nmos w={SWITCH_W_UM}u l={SWITCH_L_UM}u ng=1
.control
tran 0.1n 2.4u
let vth = v(grep)
let off1 = v(xsw.g1) - vth
let off2 = v(xsw.g2) - vth
let half = v(xsw.p2) - {settings['avdd'] / 2}
meas tran phi_edge when v(phi1)={settings['dvdd'] / 2} rise=1 td=2.1u
meas tran latch_edge when half=0 fall=1 td=2.1u
meas tran gate_off when off2=0 fall=1 td=2.1u
meas tran gate_on when off1=0 rise=1 td=2.1u
meas tran threshold find vth at=2.3u
meas tran ron_current find i(vron) at=2.3u
echo "$&phi_edge $&latch_edge $&gate_off $&gate_on $&threshold $&ron_current" > {data}
.endc
.end
"""


def run(corner):
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as init:
            init.write("set num_threads=1\nset ng_nomodcheck\n")
            for model in ("psp103", "r3_cmc"):
                init.write(f"osdi {gmid.KIT}/osdi/{model}.osdi\n")
        data = os.path.join(folder, "result.txt")
        path = os.path.join(folder, "driver.sp")
        with open(path, "w") as handle:
            handle.write(deck(corner, data))
        subprocess.run(["ngspice", "-b", path], cwd=folder, check=True,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        with open(data) as handle:
            fields = [float(value) for value in handle.read().split()]
    if len(fields) != 6:
        raise RuntimeError(f"driver run at {corner} gave {fields}")
    return fields


# RAMP RESISTOR
# The dead time is the time for the rppd ramp to lift a switch gate from 0 to
# vcm plus the switch threshold. The first cut of R comes from the RC formula,
# and the run at tt then scales the drawn length to the target.
typical = run("tt")
avdd = CORNERS["tt"]["avdd"]
fraction = math.log(avdd / (avdd - typical[4]))
resistance = DEAD_NS * 1e-9 / (RAMP_CAP * fraction)
squares = resistance / RPPD_SHEET
print(f"ramp: C {RAMP_CAP * 1e15:.0f} fF, threshold {typical[4]:.2f} V at tt, "
      f"R {resistance / 1e3:.0f} kOhm = {squares:.0f} squares of rppd, "
      f"l {squares * RPPD_WIDTH_UM / 5:.1f}u in 5 segments (b=4) at w=0.5u")
dead = (typical[3] - typical[2]) * 1e9
print(f"drawn l={RAMP_L_UM}u gives {dead:.1f} ns at tt, "
      f"l={RAMP_L_UM * DEAD_NS / dead:.1f}u would give {DEAD_NS:.0f} ns")

# SWITCH
print(f"switch W={SWITCH_W_UM}u L={SWITCH_L_UM}u, dummies W={SWITCH_W_UM / 2}u")

# DELAYS AT THE CORNERS
print("corner  threshold  ron      latch    turn-off  turn-on  dead time")
results = {"tt": typical}
for corner in CORNERS:
    if corner not in results:
        results[corner] = run(corner)
    phi_edge, latch_edge, gate_off, gate_on, threshold, ron_current = results[corner]
    print(f"{corner:6s}  {threshold:5.2f} V   {0.01 / abs(ron_current) / 1e3:5.1f} kOhm "
          f"{(latch_edge - phi_edge) * 1e9:5.1f} ns {(gate_off - phi_edge) * 1e9:6.1f} ns "
          f"{(gate_on - phi_edge) * 1e9:6.1f} ns {(gate_on - gate_off) * 1e9:6.1f} ns")
