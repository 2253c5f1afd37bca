"""Ties and N+ Activ read from the implants."""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from henlay.tech import LAYERS

# How each tie is named in a fault.
TIE_WORDS = {"substrate": "Activ under pSD without nSD outside NWell",
             "nwell": "Activ in NWell outside pSD"}


@dataclass
class Diffusions:
    """Activ sorted by its implants, each merged, in nm."""
    substrate_tie: kdb.Region   # Activ under pSD and not under nSD, outside NWell
    nplus: kdb.Region           # N+ Activ outside NWell
    nwell_tie: kdb.Region       # Activ in NWell not under pSD

    def tie(self, ring: str) -> kdb.Region:
        """The tie Activ of a ring kind, "substrate" or "nwell"."""
        return {"substrate": self.substrate_tie, "nwell": self.nwell_tie}[ring]


def region(layout: kdb.Layout, top: kdb.Cell, name: str) -> kdb.Region:
    """The merged shapes of one drawn layer under the top cell, flattened."""
    found = layout.find_layer(*LAYERS[name])
    if found is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(found)).merged()


def diffusions(layout: kdb.Layout, top: kdb.Cell) -> Diffusions:
    """The ties and N+ Activ of the top cell.

    Activ takes N+ unless pSD covers it, and a drawn nSD gives N+ even under pSD, as
    the kit's derived nSD layer reads. Activ under both implants is N+ and a tie of
    neither kind. In NWell a drawn nSD over Activ without pSD only repeats the default
    N+, so that Activ is still an n-well tie.
    """
    activ, nwell = region(layout, top, "Activ"), region(layout, top, "NWell")
    psd, nsd = region(layout, top, "pSD"), region(layout, top, "nSD")
    outside = activ - nwell
    return Diffusions(substrate_tie=((outside & psd) - nsd).merged(),
                      nplus=((outside - psd) + (outside & nsd)).merged(),
                      nwell_tie=((activ & nwell) - psd).merged())
