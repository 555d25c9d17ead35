"""Records of the long make targets: build/<target>/record.md and its CSV tables."""

import csv
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def commit(root=ROOT):
    """Short hash of HEAD, with "+changes" where the working tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, text=True,
                          capture_output=True)
    if head.returncode != 0 or not head.stdout.strip():
        raise RuntimeError(f"git rev-parse failed in {root}: {head.stderr.strip()}")
    status = subprocess.run(["git", "status", "--porcelain"], cwd=root, text=True,
                            capture_output=True)
    if status.returncode != 0:
        raise RuntimeError(f"git status failed in {root}: {status.stderr.strip()}")
    return head.stdout.strip() + ("+changes" if status.stdout.strip() else "")


def first_line(target, script, source, revision):
    return (f"Written by `make {target}` (`{script}`) on commit {revision}. "
            f"The figures are from {source}.")


def markdown(heads, rows):
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for row in rows:
        lines.append("| " + " | ".join(str(cell).replace("|", "/") for cell in row) + " |")
    return "\n".join(lines)


def write_csv(path, heads, rows, note):
    """A CSV table with one comment line naming its generator and units."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(heads)
        writer.writerows(rows)
