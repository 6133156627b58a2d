"""Compare two leaf netlists device by device, ignoring order and the sch_path comment."""
import sys
from pathlib import Path


def read(path):
    header, devices = None, {}
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            header = tuple(words[1:])
        elif words[0].lower() == ".ends":
            continue
        elif words[0][0].upper() == "X":
            params = tuple(sorted(word for word in words[1:] if "=" in word))
            nodes = tuple(word for word in words[1:] if "=" not in word)
            if words[0] in devices:
                raise SystemExit(f"{path}:{number}: {words[0]} appears twice")
            devices[words[0]] = (nodes, params)
        else:
            raise SystemExit(f"{path}:{number}: unexpected line {line!r}")
    if header is None or not devices:
        raise SystemExit(f"{path}: no .subckt with devices")
    return header, devices


def differences(before, after):
    (header_before, old), (header_after, new) = before, after
    found = []
    if header_before != header_after:
        found.append(f"pins {' '.join(header_before)} became {' '.join(header_after)}")
    for name in sorted(old.keys() | new.keys()):
        if name not in new:
            found.append(f"{name} is gone")
        elif name not in old:
            found.append(f"{name} is new")
        elif old[name] != new[name]:
            found.append(f"{name}: {' '.join(old[name][0] + old[name][1])} became {' '.join(new[name][0] + new[name][1])}")
    return found


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: netlist_diff.py BEFORE.spice AFTER.spice")
    found = differences(read(sys.argv[1]), read(sys.argv[2]))
    for line in found:
        print(line)
    print(f"{sys.argv[2]}: {'differs' if found else 'same devices and connections'}")
    sys.exit(1 if found else 0)


if __name__ == "__main__":
    main()
