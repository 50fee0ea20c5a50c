import json
import sys
from pathlib import Path


class ReportError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"{path}: no sign-off report") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or "verdict" not in report or not isinstance(report.get("checks"), dict):
        raise ReportError(f"{path}: no verdict or checks")
    return report


def bench_times(folder):
    """Seconds of each bench run, from the deck or command line that signoff writes first and the log that it
    writes last."""
    times = {}
    for first, last in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
        for start in sorted(Path(folder).glob(f"spec/*/*/{first}")):
            log = start.with_name(last)
            if not log.exists():
                raise ReportError(f"{start.parent}: a bench run without a log")
            times[start.parent.parent.name, start.parent.name] = log.stat().st_mtime - start.stat().st_mtime
    return dict(sorted(times.items()))


def lines(report, times):
    out = [f"verdict: {report['verdict']}"]
    for name, check in report["checks"].items():
        out.append(f"check {name:<10} {check.get('status', '?'):<5} {check.get('seconds', float('nan')):7.1f} s")
    for (bench, corner), seconds in times.items():
        out.append(f"bench {bench:<10} {corner:<14} {seconds:7.1f} s")
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m gigcap.report build/signoff/NAME/report.json", file=sys.stderr)
        return 2
    try:
        report = read(argv[0])
        times = bench_times(Path(argv[0]).parent)
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    if "spec" in report["checks"] and not times:
        print("report: the spec check ran but no bench run folder was found", file=sys.stderr)
        return 1
    print("\n".join(lines(report, times)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
