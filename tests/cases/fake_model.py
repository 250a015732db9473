# Stand-in for txpa_model_run in the SFDR tests

import math
import sys

FC_HZ = 915e6

# Read the plusargs
settings = dict(argument[1:].split("=", 1) for argument in sys.argv[2:] if argument.startswith("+"))
style = sys.argv[1]

# Print the closed-form source spur of the one bank in error
amplitude = sum(float(settings.get(f"amp{bank}", 0)) for bank in range(3))
delay = sum(float(settings.get(f"skew{bank}_ps", 0)) for bank in range(3)) * 1e-12
if not amplitude and not delay:
    spur = -300.0
elif amplitude:
    spur = -20.0 * math.log10(abs(3.0 + amplitude) / (3.0 * abs(amplitude)))
else:
    angle = 2.0 * math.pi * FC_HZ / 3.0 * delay
    spur = -10.0 * math.log10((5.0 + 4.0 * math.cos(3.0 * angle)) / (36.0 * math.sin(0.5 * angle) ** 2))
if style == "offset" and "skew2_ps" in settings:
    spur += 1.0

# Print load figures that follow the code's amplitude
code = settings.get("code", "TTTT")
share = (code.count("F") + code.count("T") / 3.0) / 4.0
pout = 16.7 + 20.0 * math.log10(share) if share else -200.0
pdc = 5.0 + 100.0 * share
print(f"txpa_model_run: code {code}")
print(f"pout_dbm = {pout:.4f}")
print(f"pdc_mw = {pdc:.4f}")
print(f"eff_pct = {100.0 * 10.0 ** (pout / 10.0) / pdc if share else 0.0:.4f}")
for name in ("spur_dbc", "fc3_dbc", "bank_fc3_dbc"):
    print(f"{name} = {spur - 10.0:.4f}")
print("runts = 0")
for name in ("fc23_dbc", "bank_fc23_dbc", "src_fc23_dbc"):
    print(f"{name} = -120.0000")
if style == "garbled":
    print(f"src_fc3_dbc = {spur:.4f}dB")
elif style == "missing":
    print(f"bank_fc3_dbc = {spur:.4f}")
elif style == "nan":
    print("src_fc3_dbc = nan")
elif style == "stray":
    print(f"src_fc3_dbc = {spur:.4f}")
    print("warning: step too small")
else:
    print(f"src_fc3_dbc = {spur:.4f}")
print("model/txpa_model_run.sv:185: $finish called at 44809 (1ps)")
sys.exit(3 if style == "crash" else 0)
