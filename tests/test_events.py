import pathlib

import pytest

from baftrack import events

CASES = pathlib.Path(__file__).parent / "cases"


def test_known_log_gives_both_events_in_order():
    table = events.read_events((CASES / "channel_events.log").read_text().splitlines())
    assert [event["ms"] for event in table] == [2.6153, 4.89]
    assert table[0]["peak_v"] - table[0]["trough_v"] == pytest.approx(0.09)
    text = events.format_table(table)
    assert "90.00" in text and "40.00" in text


def test_missing_field_fails():
    with pytest.raises(events.EventError, match="event 2"):
        events.read_events((CASES / "channel_events_gap.log").read_text().splitlines())


def test_garbled_value_fails():
    with pytest.raises(events.EventError, match="unreadable"):
        events.read_events(["event1_ms = 2.6x"])


def test_empty_log_fails(tmp_path):
    empty = tmp_path / "run.log"
    empty.write_text("Circuit: nothing\n")
    assert events.main([str(empty)]) == 1
