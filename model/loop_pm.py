import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_margin  # noqa: E402
import params  # noqa: E402


def main():
    try:
        report = params.run()
        lines = loop_margin.margin_report(loop_margin.values_from(report))
    except (params.ParamsError, loop_margin.MarginError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
