"""Block runs for the loop model, as a bench of their own."""
import sys

from strobe import blocks, spice
from strobe.measure import MeasurementError

if __name__ == "__main__":
    corner = spice.Corner()
    try:
        record = blocks.measure(corner, corner.folder / "blocks")
    except (spice.SimulationError, MeasurementError, ValueError) as exc:
        print(f"blocks bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
    record.save(corner.folder / f"blocks_{corner.name}.json")
    print(f"cpu_s = {blocks.cpu_seconds():.1f}")
