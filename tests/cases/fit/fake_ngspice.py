import os
import re
import sys

# Mismatch decks get 1 nA * (1 + i / 100) for sample i and nominal decks 2 nA * (1 + i / 10) for entry i, each
# with the sign of its device. Each drawn instance parameter of a sample gets a value near its nominal one.
# FAKE_NGSPICE picks the fault.
deck = open(sys.argv[-1]).read()
mode = os.environ.get("FAKE_NGSPICE", "good")
target = re.search(r">>\s*(\S+)", deck).group(1)
lines = []
NOMINAL = {"delvto": 0.0, "factuo": 1.0, "w": 5e-7, "l": 1.3e-7}
SCALE = {"delvto": 0.01, "factuo": 0.01, "w": 4e-9, "l": 2e-9}

seed = re.search(r"^set seed = (\d+)$", deck, re.M)
if seed:
    first = int(seed.group(1))
    count = int(re.search(r"^repeat (\d+)$", deck, re.M).group(1))
    sign = -1 if "sg13_lv_nmos" in deck else 1
    drawn = re.findall(r"\$&@\S+\[(\w+)\]", deck)
    for index in range(count):
        draws = [NOMINAL[name] + SCALE[name] * (((index * 7 + place * 3) % 11) - 5) / 5
                 for place, name in enumerate(drawn)]
        fields = [f"{sign * 1e-9 * (1 + index / 100):.6E}"] + [f"{value:g}" for value in draws]
        lines.append(f"zitrim_sample {first + index} " + " ".join(fields))
else:
    for index in re.findall(r'^echo "zitrim_nominal (\d+) ', deck, re.M):
        sign = -1 if re.search(rf"^XMn{index}_0 .* sg13_lv_nmos ", deck, re.M) else 1
        lines.append(f"zitrim_nominal {index} {sign * 2e-9 * (1 + int(index) / 10):.6E}")

if mode == "missing":
    lines.pop()
elif mode == "garbled":
    lines[1] = lines[1] + " 0.3"
elif mode == "draw-missing":
    lines[1] = lines[1].rsplit(" ", 1)[0]
elif mode == "draw-garbled":
    fields = lines[1].split()
    fields[4] = "1.0O"
    lines[1] = " ".join(fields)
elif mode == "iteration":
    print("doAnalyses: iteration limit reached")
elif mode == "aborted":
    print("op simulation(s) aborted")

print("Circuit: * fake ngspice")
if mode != "silent":
    with open(target, "a") as figures:
        figures.write("".join(line + "\n" for line in lines))
print("Note: Simulation executed from .control section")
