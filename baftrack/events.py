"""Event table from a channel bench log."""

import re
import sys

FIELDS = ("ms", "peak_v", "trough_v", "amp_pt_mv")
LINE = re.compile(r"^event(\d+)_(ms|peak_v|trough_v|amp_pt_mv)\s*=\s*(\S+)\s*$")


class EventError(Exception):
    pass


def read_events(lines):
    """Return [{field: value}] in event order from ngspice print lines."""
    events = {}
    for line in lines:
        match = LINE.match(line.strip())
        if not match:
            continue
        number, field, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise EventError(f"unreadable value in: {line.strip()}") from None
        events.setdefault(int(number), {})[field] = value
    if not events:
        raise EventError("no event in the log")
    table = []
    for number in range(1, max(events) + 1):
        event = events.get(number)
        if event is None or any(field not in event for field in FIELDS):
            raise EventError(f"event {number} is incomplete")
        table.append(event)
    return table


def format_table(table):
    rows = [f"{'event':>5} {'time (ms)':>10} {'peak (V)':>9} {'trough (V)':>10} "
            f"{'held p-t (mV)':>13} {'amp p-t (mV)':>12}"]
    for number, event in enumerate(table, 1):
        held = (event["peak_v"] - event["trough_v"]) * 1e3
        rows.append(f"{number:>5} {event['ms']:>10.3f} {event['peak_v']:>9.4f} "
                    f"{event['trough_v']:>10.4f} {held:>13.2f} {event['amp_pt_mv']:>12.2f}")
    return "\n".join(rows)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m baftrack.events RUN_LOG", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            table = read_events(handle)
    except (OSError, EventError) as error:
        print(f"events: {error}", file=sys.stderr)
        return 1
    print(format_table(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
