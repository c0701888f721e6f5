# Kit rule measurement tests

import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "kit_rules.py")
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(SCRIPT))
import kit_rules

RULE_COUNT = 1 + len(kit_rules.SPACING_RULES)
CASES = os.path.join(ROOT, "tests", "cases")
BUILD = os.path.join(ROOT, "build", "kit_rules")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
GDS_HEADER = b"\x00\x06\x00\x02"

RESULT = re.compile(r"^result (\S+): (pass|fail), (.*)$")
FIGURE = re.compile(r"(?:largest N\+ distance from a tie|smallest space) ([0-9.]+) um")


class CaseError(Exception):
    pass


def kit_layers():
    layers = {}
    for properties in ElementTree.parse(LAYER_PROPERTIES).getroot().iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source:
            continue
        match = re.match(r"^(\d+)/(\d+)", source)
        if match:
            layers[name] = (int(match.group(1)), int(match.group(2)))
    return layers


def parse_case(path):
    case = {"kind": "layout", "expect": None, "failing": set(), "figures": {}, "texts": [],
            "args": [], "cells": [], "data": []}
    current = None
    for number, raw in enumerate(open(path), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        keyword = words[0]
        if keyword == "kind":
            case["kind"] = words[1]
        elif keyword == "expect":
            case["expect"] = words[1]
            case["failing"] = set(words[2:])
        elif keyword == "figure":
            case["figures"][words[1]] = float(words[2])
        elif keyword == "text":
            case["texts"].append((words[1], " ".join(words[2:])))
        elif keyword == "args":
            case["args"] = words[1:]
        elif keyword == "data":
            case["data"].append(line[len("data"):].strip())
        elif keyword == "cell":
            current = words[1]
            case["cells"].append((current, []))
        elif keyword == "place":
            if current is None:
                raise CaseError(f"{path}:{number}: place before any cell")
            case["cells"][-1][1].append(("place", words[1], float(words[2]), float(words[3])))
        elif len(words) == 5:
            if current is None:
                raise CaseError(f"{path}:{number}: box before any cell")
            case["cells"][-1][1].append(("box", keyword, *map(float, words[1:])))
        else:
            raise CaseError(f"{path}:{number}: unparsed line: {line}")
    if case["expect"] not in ("pass", "fail", "error"):
        raise CaseError(f"{path}: no expect line")
    return case


def write_layout(case, layers, path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, _ in case["cells"]:
        if not layout.has_cell(name):
            layout.create_cell(name)
    for name, items in case["cells"]:
        cell = layout.cell(name)
        for item in items:
            if item[0] == "place":
                child = layout.cell(item[1])
                if child is None:
                    raise CaseError(f"no cell named {item[1]} to place")
                transform = db.DCplxTrans(item[2], item[3])
                cell.insert(db.DCellInstArray(child.cell_index(), transform))
                continue
            layer_name = item[1] if "." in item[1] else f"{item[1]}.drawing"
            if layer_name not in layers:
                raise CaseError(f"layer {layer_name} is not in the kit's layer properties")
            index = layout.layer(*layers[layer_name])
            cell.shapes(index).insert(db.DBox(*item[2:]))
    layout.write(path)


def build_input(name, case, layers):
    path = os.path.join(BUILD, f"{name}.gds")
    if os.path.exists(path):
        os.remove(path)
    kind = case["kind"]
    if kind == "missing":
        return path
    if kind == "text":
        with open(path, "w") as stream:
            stream.write("\n".join(case["data"]) + "\n")
        return path
    if kind == "garbled":
        with open(path, "wb") as stream:
            stream.write(GDS_HEADER + ("\n".join(case["data"]) + "\n").encode())
        return path
    write_layout(case, layers, path)
    if kind == "truncated":
        with open(path, "rb") as stream:
            content = stream.read()
        with open(path, "wb") as stream:
            stream.write(content[:len(content) // 2])
    elif kind != "layout":
        raise CaseError(f"unknown kind {kind}")
    return path


def judge(case, code, output):
    results = {}
    for line in output.splitlines():
        match = RESULT.match(line)
        if match:
            results[match.group(1)] = (match.group(2), match.group(3))
    failing = {rule for rule, (verdict, _) in results.items() if verdict == "fail"}

    if case["expect"] == "error":
        if code in (0, 1):
            return f"exit code {code}, wanted an error code"
        if "error:" not in output:
            return "no error message"
        return None

    wanted_code = 0 if case["expect"] == "pass" else 1
    if code != wanted_code:
        return f"exit code {code}, wanted {wanted_code}"
    if not re.search(r"^kit rules: \d+ measured", output, re.M):
        return "no closing line"
    if len(results) != RULE_COUNT:
        return f"{len(results)} result lines, wanted {RULE_COUNT}"
    if failing != case["failing"]:
        return f"violated {sorted(failing)}, wanted {sorted(case['failing'])}"
    for rule, value in case["figures"].items():
        match = FIGURE.search(results.get(rule, ("", ""))[1])
        if not match:
            return f"no figure for {rule}"
        if abs(float(match.group(1)) - value) > 0.002:
            return f"{rule} figure {match.group(1)}, wanted {value:.3f}"
    for rule, text in case["texts"]:
        if text not in results.get(rule, ("", ""))[1]:
            return f"{rule} line lacks '{text}'"
    return None


def main():
    passed = 0
    failed = 0
    os.makedirs(BUILD, exist_ok=True)

    # Compare the script's layer table with the kit
    print(f"reading the kit's layer properties {LAYER_PROPERTIES}", flush=True)
    try:
        layers = kit_layers()
    except (OSError, ElementTree.ParseError) as error:
        print(f"FAIL  cannot read the kit's layer properties: {error}")
        print(f"{passed} passed, 1 failed")
        return 1
    for name, source in sorted(kit_rules.LAYERS.items()):
        if layers.get(name) == source:
            passed += 1
            print(f"pass  layer {name} {source[0]}/{source[1]}", flush=True)
        else:
            failed += 1
            print(f"FAIL  layer {name}: script {source}, kit {layers.get(name)}", flush=True)

    # Run every case
    names = sorted(entry[:-len(".txt")] for entry in os.listdir(CASES)
                   if entry.startswith("kit_rules_") and entry.endswith(".txt"))
    if not names:
        print("FAIL  no kit_rules cases found")
        failed += 1
    for name in names:
        try:
            case = parse_case(os.path.join(CASES, f"{name}.txt"))
            path = build_input(name, case, layers)
            run = subprocess.run([sys.executable, SCRIPT, path, *case["args"]],
                                 capture_output=True, text=True, timeout=300)
            output = run.stdout + run.stderr
            problem = judge(case, run.returncode, output)
        except (CaseError, OSError, subprocess.TimeoutExpired) as error:
            output = ""
            problem = str(error)
        if problem is None:
            passed += 1
            print(f"pass  {name} ({case['expect']}"
                  f"{' ' + ' '.join(sorted(case['failing'])) if case['failing'] else ''})", flush=True)
        else:
            failed += 1
            print(f"FAIL  {name}: {problem}", flush=True)
            for line in output.splitlines():
                print(f"      | {line}")

    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
