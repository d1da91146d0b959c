import os
import re
import sys

# Calibration decks get plausible figures; every other deck gets what FAKE_NGSPICE asks for.
deck = open(sys.argv[-1]).read()
if "Vprobe" in deck:
    figures = ("light_slew_rise 1.6e-08 light_slew_fall 1.7e-08 heavy_slew_rise 1.3e-07 "
               "heavy_slew_fall 1.2e-07 light_delay_rise 2.5e-08 light_delay_fall 2.6e-08 "
               "heavy_delay_rise 9e-08 heavy_delay_fall 9.5e-08 charge_rise 6.9e-16 charge_fall -6.9e-16")
    print(f"zitrim_point 0 {figures}")
    sys.exit(0)
mode = os.environ.get("FAKE_NGSPICE", "missing")
points = len(re.findall(r"^echo \"zitrim_point", deck, re.M))
if mode == "garbled":
    for index in range(points):
        print(f"zitrim_point {index} delay1 4.5e-08 slew1 garbage")
elif mode == "nonconvergence":
    print("doAnalyses: TRAN:  Timestep too small; time = 5.44e-08, timestep = 1.25e-22: trouble with node \"pin_y\"")
    print("tran simulation(s) aborted")
elif mode == "good":
    # Inverter figures with the input rising first, so the output settles low, then high
    figures = {
        "delay1": 4.5e-8, "slew1": 3.0e-8, "crossing1": 1.71e-7, "supply1": -2.4e-17, "input1": -6.9e-16,
        "static1": -2.1e-11, "settled1": 1e-5, "delay2": 4.4e-8, "slew2": 2.8e-8, "crossing2": 1.756e-6,
        "supply2": -3.7e-15, "input2": 6.8e-16, "static2": -7.6e-12, "settled2": 0.29999, "static0": -7.6e-12,
        "supply": 4.5e-11,
    }
    for index, pairs in re.findall(r'^echo "zitrim_point (\d+) (.*)"$', deck, re.M):
        names = pairs.split()[0::2]
        print(f"zitrim_point {index} " + " ".join(f"{name} {figures[name]}" for name in names))
