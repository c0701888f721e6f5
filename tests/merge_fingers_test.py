# Finger merge tests

import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "merge_fingers.py")
CASES = os.path.join(ROOT, "tests", "cases")


def run(case):
    target = os.path.join(tempfile.mkdtemp(), "merged.spice")
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, case), target],
                            capture_output=True, text=True)
    text = open(target).read() if os.path.exists(target) else ""
    return result.returncode, text


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("XM"):
            params = dict(item.split("=") for item in fields[6:])
            found[tuple(fields[1:5])] = params
    return found


failures = 0


def check(name, condition):
    global failures
    print(("pass  " if condition else "FAIL  ") + name)
    failures += not condition


# merge three fingers, one of them flipped
print("merge_fingers_known")
code, text = run("merge_fingers_known.spice")
merged = devices(text)
check("exit code 0", code == 0)
check("two devices, dummy left out", len(merged) == 2)
main = merged.get(("a", "g", "b", "vss"), {})
check("width 12u over 3 fingers", main.get("w") == "12u" and main.get("ng") == "3")
check("drain area 1p + 5p + 7p on a", main.get("ad") == "13p" and main.get("pd") == "26u")
check("source area 2p + 3p + 11p on b", main.get("as") == "16p" and main.get("ps") == "28u")
check("other length kept apart", merged.get(("b", "g", "c", "vss"), {}).get("l") == "0.45u")
check("capacitor kept", "C0 a vss 2f" in text)

# refuse broken input
for case in ("merge_fingers_no_ends.spice", "merge_fingers_no_width.spice", "merge_fingers_missing.spice"):
    print(case.replace(".spice", ""))
    code, _ = run(case)
    check("exit code not 0", code != 0)

print(f"merge_fingers: {failures} failed")
sys.exit(1 if failures else 0)
