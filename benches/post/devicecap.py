#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# devicecap.py: MOSFET gate and junction capacitance from the kit's models
# ----------------------------------------------------------------------------
"""Gate, overlap and junction capacitance of a kit MOSFET, estimated from its
W, L, nf, AD, AS, PD and PS and from its BSIM4 model card.

The estimate takes the oxide capacitance of the drawn channel less 2 DLC and
2 DWC, the overlap and fringe terms (CGSO, CGDO, CGSL, CGDL, CF) on each side,
and each junction at its mean over a reverse bias from 0 V to the swing (a
bottom, a sidewall and a gate-edge part). Bias dependence of the channel
charge and temperature are left out."""

import math

from spicedeck import DeckError, evaluate

EPS0 = 8.8541878128e-12
BIN_TOLERANCE = 1e-12


class ModelParameters:
    def __init__(self, card, scope):
        self.card = card
        self.scope = scope
        self.cache = {}

    def lookup(self, name):
        if name in self.card.params:
            return self.get(name)
        return self.scope.value(name)

    def get(self, name, default=None):
        name = name.lower()
        if name in self.cache:
            return self.cache[name]
        if name not in self.card.params:
            if default is None:
                raise DeckError(f"model {self.card.name} ({self.card.where}) has no {name}")
            return default
        value = evaluate(self.card.params[name], self.lookup)
        self.cache[name] = value
        return value

    def given(self, name):
        return name.lower() in self.card.params


def model_card(deck, device, length, finger_width):
    """The model card, or the bin holding length and width (metres), of a device."""
    cards = deck.model_cards(device.model)
    if not cards:
        raise DeckError(f"{device.where}: no model {device.model} for {device.path}")
    unique = {}
    for card in cards:
        if card.name in unique and unique[card.name].params != card.params:
            raise DeckError(f"model {card.name} is defined differently at {unique[card.name].where} and {card.where}")
        unique.setdefault(card.name, card)
    cards = list(unique.values())
    if len(cards) == 1 and not any(key in cards[0].params for key in ("lmin", "lmax", "wmin", "wmax")):
        return cards[0]
    for card in cards:
        limits = ModelParameters(card, device.scope)
        if (limits.get("lmin", 0.0) - BIN_TOLERANCE <= length <= limits.get("lmax", math.inf) + BIN_TOLERANCE
                and limits.get("wmin", 0.0) - BIN_TOLERANCE <= finger_width
                <= limits.get("wmax", math.inf) + BIN_TOLERANCE):
            return card
    raise DeckError(f"{device.where}: no bin of {device.model} holds L {length * 1e6:.3f} um and "
                    f"W {finger_width * 1e6:.3f} um a finger ({device.path})")


def junction_factor(grading, potential, swing):
    """Mean of (1 + V/PB)^-MJ over a reverse bias from 0 to the swing."""
    if swing <= 0:
        return 1.0
    if abs(1.0 - grading) < 1e-9:
        return potential / swing * math.log(1.0 + swing / potential)
    return potential * ((1.0 + swing / potential) ** (1.0 - grading) - 1.0) / ((1.0 - grading) * swing)


def junction(area, perimeter, edge, side, model, swing):
    """Capacitance of one source or drain junction; side is 's' or 'd'."""
    def param(stem, default):
        own = stem[:-1] + "d" if side == "d" else stem
        if model.given(own):
            return model.get(own)
        return model.get(stem, default)

    bottom = param("cjs", 5e-4) * junction_factor(param("mjs", 0.5), param("pbs", 1.0), swing)
    sidewall = param("cjsws", 5e-10) * junction_factor(param("mjsws", 0.33), param("pbsws", 1.0), swing)
    gate_edge = (param("cjswgs", param("cjsws", 5e-10))
                 * junction_factor(param("mjswgs", param("mjsws", 0.33)), param("pbswgs", param("pbsws", 1.0)), swing))
    if model.get("permod", 1.0) != 0:
        perimeter = max(perimeter - edge, 0.0)
    return area * bottom + perimeter * sidewall + edge * gate_edge


def estimate(deck, device, swing):
    """[(net, farads, part)] for the gate, drain and source of one device."""
    scope = device.scope
    fingers = max(1.0, scope.value("nf")) if scope.has("nf") else 1.0
    width = scope.value("w") * deck.scale
    length = scope.value("l") * deck.scale

    def geometry(name, power):
        return scope.value(name) * deck.scale ** power if scope.has(name) else 0.0

    model = ModelParameters(model_card(deck, device, length, width / fingers), scope)

    toxe = model.get("toxe", 3e-9)
    coxe = model.get("epsrox", 3.9) * EPS0 / toxe
    dlc = model.get("dlc", model.get("lint", 0.0))
    dwc = model.get("dwc", model.get("wint", 0.0))
    channel_length = length + model.get("xl", 0.0) - 2 * dlc
    channel_width = (width / fingers + model.get("xw", 0.0) - 2 * dwc) * fingers
    if channel_length <= 0 or channel_width <= 0:
        raise DeckError(f"{device.where}: no channel left of {device.path} after DLC and DWC")

    cgsl = model.get("cgsl", 0.0)
    cgdl = model.get("cgdl", 0.0)
    overlap_default = dlc * coxe - cgsl if dlc > 0 else 0.6 * model.get("xj", 1.5e-7) * coxe
    fringe = model.get("cf", 2 * model.get("epsrox", 3.9) * EPS0 / math.pi * math.log(1 + 0.4e-6 / toxe))
    overlap_source = (model.get("cgso", max(overlap_default, 0.0)) + cgsl + fringe) * channel_width
    overlap_drain = (model.get("cgdo", max(overlap_default, 0.0)) + cgdl + fringe) * channel_width
    gate_bulk = model.get("cgbo", 0.0) * channel_length

    gate = coxe * channel_width * channel_length + overlap_source + overlap_drain + gate_bulk
    drain = overlap_drain + junction(geometry("ad", 2), geometry("pd", 1), width, "d", model, swing)
    source = overlap_source + junction(geometry("as", 2), geometry("ps", 1), width, "s", model, swing)
    count = device.multiplier
    return [(device.nets["g"], gate * count, "gate"), (device.nets["d"], drain * count, "drain"),
            (device.nets["s"], source * count, "source")]
