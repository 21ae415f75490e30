import argparse
import sys

from zirc import kit

GLOB = set("*?[]")
GATES = {"arcs", "reference", "lock", "faults", "spec"}  # checks that are accuracy gates


def check(text):
    problems = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue

        # KEY IN COLUMN 1
        if line[0].isspace():
            problems.append((number, f"row has no key: {line.strip()}"))
            continue
        key = line.split(None, 1)[0]
        parts = key.split(":")
        if len(parts) not in (2, 3) or not all(parts):
            problems.append((number, f"key '{key}' is not NAME:CHECK or NAME:CHECK:ITEM"))
            continue

        # RULES ON THE KEY
        # Refuse a glob in every row. signoff expands one in a zirc row over the gates, and the
        # project's own rows each name one item.
        if GLOB & set(key):
            problems.append((number, f"key '{key}' has a glob character"))
        name, check_name = parts[0], parts[1]
        if name != "zirc" and not name.startswith("zirc-"):
            continue
        if check_name in GATES:
            problems.append((number, f"key '{key}' is an accuracy gate ({check_name}) and cannot be pending"))
        elif len(parts) == 2:
            problems.append((number, f"key '{key}' has no ITEM and would hide every item of {check_name}"))
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zirc.pending",
                                     description="check the rows of the signoff pending list")
    parser.add_argument("file", nargs="?", default=str(kit.ROOT / "signoff" / "pending"))
    args = parser.parse_args(argv)

    # A missing list fails, so that a moved or renamed file cannot pass the check.
    try:
        with open(args.file, encoding="utf-8") as stream:
            text = stream.read()
    except OSError as error:
        print(f"{args.file}: cannot read the pending list: {error.strerror}", file=sys.stderr)
        return 1
    except UnicodeDecodeError:
        print(f"{args.file}: the pending list is not UTF-8 text", file=sys.stderr)
        return 1

    problems = check(text)
    for number, message in problems:
        print(f"{args.file}:{number}: {message}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
