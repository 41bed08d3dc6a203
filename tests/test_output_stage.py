"""The DC benches' output stage must hold the same blocks, wired the same way, as the channel."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SHARED = ("xbias", "xarray", "xcascode", "xsteer", "xdgate", "xmirror", "xreturn", "CWE")


def instances(path):
    lines = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] in SHARED:
            lines[words[0]] = " ".join(words)
    return lines


def test_output_stage_follows_channel():
    channel = instances(ROOT / "cells" / "stim_channel.spice")
    stage = instances(ROOT / "benches" / "output_stage.inc")
    assert set(channel) == set(SHARED)
    assert stage == channel
