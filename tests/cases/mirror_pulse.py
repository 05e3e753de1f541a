#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mirror_pulse.py    Lopsided-eye case from a corner parameter set
# ----------------------------------------------------------------------------

import argparse
import json
import pathlib

import numpy

HERE = pathlib.Path(__file__).resolve().parent


def reflected(values, pivot):
    """values[2 pivot - i] at each index i, zero where that falls outside the record."""
    values = numpy.asarray(values, dtype=float)
    source = 2 * pivot - numpy.arange(values.size)
    inside = (source >= 0) & (source < values.size)
    return numpy.where(inside, values[numpy.clip(source, 0, values.size - 1)], 0.0)


def mirrored(params):
    """The set with its pulse and crosstalk responses reversed in time about the pulse's peak.

    The typical corner's pulse climbs slowly over its top and then falls in one step, so
    its eye opens gradually and shuts steeply. Reversed, the eye's left edge is the
    steep one. The record is 20 UI with the peak near 10 UI, so the tail turns into
    precursors that still fit the record. The crosstalk responses turn about the same
    instant, which keeps the aggressors' edges where they were against the victim's.
    """
    pivot = int(numpy.argmax(params["pulse_v"]))
    changed = dict(params)
    changed["pulse_v"] = reflected(params["pulse_v"], pivot).tolist()
    changed["fext_v"] = [reflected(response, pivot).tolist() for response in params["fext_v"]]
    changed["corner"] = f"{params['corner']}_mirrored"
    changed.pop("trained", None)
    return changed


def main():
    parser = argparse.ArgumentParser(description="Write the lopsided-eye case from a corner set")
    parser.add_argument("--source", default=str(HERE / "corner_tt.json"))
    parser.add_argument("--output", default=str(HERE / "lopsided_tt.json"))
    arguments = parser.parse_args()
    with open(arguments.source) as handle:
        params = json.load(handle)
    changed = mirrored(params)
    source = pathlib.Path(arguments.source).name
    changed["generated_by"] = f"python3 tests/cases/mirror_pulse.py (responses of {source} reversed in time)"
    with open(arguments.output, "w") as handle:
        json.dump(changed, handle, indent=1)


if __name__ == "__main__":
    main()
