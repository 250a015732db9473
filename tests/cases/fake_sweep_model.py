# Stand-in for txpa_model_run in the combiner sweep tests

import math
import sys

# Read the plusargs and the parameter file
settings = dict(argument[1:].split("=", 1) for argument in sys.argv[2:] if argument.startswith("+"))
style = sys.argv[1]
params = {}
with open(settings["params"]) as handle:
    for line in handle:
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=")
            params[name.strip()] = float(value)

# Print figures that follow the code's amplitude and the coils
code = settings["code"]
share = (3 * code.count("F") + 2 * code.count("G") + code.count("T")) / 12.0
lp_nh = params["l_primary_h"] * 1e9
ls_nh = params["l_secondary_h"] * 1e9
pout = 16.5 + 20.0 * math.log10(share) - 0.1 * (ls_nh - 3.0) if share else -200.0
pdc = 5.0 + 100.0 * share
print(f"txpa_model_run: code {code}")
print(f"pout_dbm = {pout:.4f}")
print(f"pdc_mw = {pdc:.4f}")
print(f"eff_pct = {100.0 * 10.0 ** (pout / 10.0) / pdc if share else 0.0:.4f}")
print("spur_dbc = -60.0000")
for bank in range(3):
    for number, tone in enumerate(("rms", "fc3", "fc23", "fc", "fc43", "fc53")):
        print(f"primary{bank}_{tone}_ma = {(20.0 + bank) * share / (number + 1):.4f}")
print(f"txo_max_v = {1.0 + 0.1 * lp_nh:.4f}")
if style == "garbled":
    print("txo_min_v = -1.2.3")
elif style != "missing":
    print(f"txo_min_v = {-1.0 - 0.1 * lp_nh:.4f}")
print("model/txpa_model_run.sv:185: $finish called at 44809 (1ps)")
sys.exit(3 if style == "crash" else 0)
