"""Copies of the hand-written SPICE levels (spice/) for a command bench's own decks.

The sign-off tool gives a deck's run folder its own copy of spice/ and a link to the compiled
controller; a command bench (trim, tc, tester, model) writes its decks itself and calls this.
ngspice lowercases the d_cosim model's library path, so a path that holds capitals (the
project's root in a user's checkout) would not be found [design review, S6]. The copies name the
controller through a link in the run folder instead, by a relative path that has no capitals:
ngspice runs in that folder.
"""

from __future__ import annotations

import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
VVP = "build/rtl/kalvo_tmctl.vvp"
LINK = "kalvo_tmctl.vvp"


def spice_copies(folder: pathlib.Path) -> pathlib.Path:
    """Write folder/spice/kalvo.spice and kalvo_tmctl.spice, the controller named through the
    link folder/kalvo_tmctl.vvp; returns folder/spice. Decks include them relative to folder."""
    spice = folder / "spice"
    spice.mkdir(exist_ok=True)
    link = folder / LINK
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT / VVP)
    for name in ("kalvo.spice", "kalvo_tmctl.spice"):
        text = (ROOT / "spice" / name).read_text().replace(f"$ROOT/{VVP}", f"./{LINK}")
        if "$ROOT" in text:
            raise ValueError(f"spice/{name} names $ROOT other than the controller's library")
        (spice / name).write_text(text)
    return spice
