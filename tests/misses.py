from pathlib import Path

MISSES = Path(__file__).resolve().parent / "cases" / "misses.txt"


def record(section, lines):
    """Replace one section of the list of misses with lines, and print them."""
    kept = []
    if MISSES.exists():
        kept = [line for line in MISSES.read_text().splitlines() if not line.startswith(f"{section}: ")]
    found = [f"{section}: {line}" for line in sorted(lines)]
    for line in found:
        print(f"miss: {line}")
    text = "\n".join(sorted(kept + found))
    MISSES.write_text(text + "\n" if text else "")
    return found
