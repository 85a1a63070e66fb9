"""Slice template reader."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from belas import ROOT, kit

DEFAULT = ROOT / "template" / "slice.toml"

# spine nets and their clock phase
SPINE_PHASES = {"CLK": "CLK", "CLKB": "CLKB"}
DICE_PHASES = {"CLK0": "CLK", "CLKB0": "CLKB", "CLK1": "CLK", "CLKB1": "CLKB"}


class TemplateError(ValueError):
    pass


def _get(table, dotted):
    node = table
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            raise TemplateError(f"template: missing key {dotted}")
        node = node[part]
    return node


def _number(table, dotted):
    value = _get(table, dotted)
    if (isinstance(value, bool) or not isinstance(value, (int, float))
            or not math.isfinite(value)):
        raise TemplateError(f"template: {dotted} = {value!r} is not a number")
    if not value > 0:
        raise TemplateError(f"template: {dotted} = {value!r} must be positive")
    return float(value)


def _integer(table, dotted):
    value = _get(table, dotted)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise TemplateError(f"template: {dotted} = {value!r} is not a whole number")
    return value


def _pitch_list(table, dotted):
    value = _get(table, dotted)
    if (not isinstance(value, list) or not value
            or not all(isinstance(v, int) and not isinstance(v, bool) and v > 0 for v in value)):
        raise TemplateError(f"template: {dotted} = {value!r} is not a list of pitch counts")
    return tuple(value)


def _whole(value, unit):
    return math.isclose(value / unit, round(value / unit), abs_tol=1e-9)


def _track_table(table, dotted, names):
    raw = _get(table, dotted)
    if not isinstance(raw, dict) or not raw:
        raise TemplateError(f"template: {dotted} must map a width in sites to tracks")
    tracks = {}
    for key, pair in raw.items():
        if not key.isdigit():
            raise TemplateError(f"template: {dotted}.{key} is not a width in sites")
        sites = int(key)
        if (not isinstance(pair, list) or len(pair) != len(names)
                or not all(isinstance(t, int) and not isinstance(t, bool) for t in pair)):
            raise TemplateError(f"template: {dotted}.{key} = {pair!r} must be {len(names)} tracks")
        if not all(0 <= t < sites for t in pair):
            raise TemplateError(f"template: {dotted}.{key} = {pair!r} lies outside {sites} sites")
        for index, track in enumerate(pair):
            if track in pair[:index]:
                raise TemplateError(f"template: {dotted}.{key} = {pair!r} puts "
                                    f"{names[pair.index(track)]} and {names[index]} on track "
                                    f"{track}")
        tracks[sites] = dict(zip(names, pair))
    return tracks


def _clock_rows(table, dotted):
    raw = _get(table, dotted)
    if (not isinstance(raw, dict) or sorted(raw) != ["VDD", "VSS"]
            or not all(isinstance(clock, str) for clock in raw.values())
            or sorted(raw.values()) != ["CLK", "CLKB"]):
        raise TemplateError(f"template: {dotted} = {raw!r} must give each rail, VSS and VDD, "
                            "one clock, CLK or CLKB")
    return dict(raw)


def _layer_list(table, dotted):
    value = _get(table, dotted)
    if not isinstance(value, list) or not value:
        raise TemplateError(f"template: {dotted} = {value!r} is not a list of layers")
    return tuple(value)


@dataclass(frozen=True)
class Template:
    grid_um: float
    site_um: float
    pitch_um: float
    bit_sites: int
    bit_tracks: int
    track_um: float
    rail_width_um: float
    nwell_from_vss_um: float
    psd_from_vss_um: float
    psd_short_of_ntie_um: float
    tie_height_um: float
    spine_width_um: float
    spine_origin_um: float
    spine_tracks: dict
    dice_spine_tracks: dict
    dice_copy_spacing_um: float
    clock_rows: dict
    pin_width_um: float
    pin_length_um: float
    pin_track: int
    pin_y_um: float
    strap_width_um: float
    strap_pad_layers: tuple
    strap_pad_width_um: float
    strap_pad_height_um: float
    strap_tracks: dict
    storage_pitches: int
    driver_pitches: tuple
    tap_pitches: tuple
    endcap_um: float

    def track_x(self, track):
        return self.spine_origin_um + track * self.site_um

    def spines(self, sites):
        if sites not in self.spine_tracks:
            raise TemplateError(f"template: no spine tracks for a {sites}-site slice")
        return {net: self.track_x(t) for net, t in self.spine_tracks[sites].items()}

    def dice_spines(self, sites):
        if sites not in self.dice_spine_tracks:
            raise TemplateError(f"template: no DICE spine tracks for a {sites}-site slice")
        return {net: self.track_x(t) for net, t in self.dice_spine_tracks[sites].items()}

    def straps(self, sites):
        if sites not in self.strap_tracks:
            raise TemplateError(f"template: no strap tracks for a {sites}-site slice")
        return {net: self.track_x(t) for net, t in self.strap_tracks[sites].items()}

    def on_grid(self, value):
        return _whole(value, self.grid_um)


def load(path=DEFAULT):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise TemplateError(f"template: {path} not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise TemplateError(f"template: {path}: {error}") from None

    template = Template(
        grid_um=_number(table, "grid.manufacturing_um"),
        site_um=_number(table, "grid.site_um"),
        pitch_um=_number(table, "bit.pitch_um"),
        bit_sites=_integer(table, "bit.sites"),
        bit_tracks=_integer(table, "bit.tracks"),
        track_um=_number(table, "bit.track_um"),
        rail_width_um=_number(table, "rails.width_um"),
        nwell_from_vss_um=_number(table, "nwell.from_vss_um"),
        psd_from_vss_um=_number(table, "psd.from_vss_um"),
        psd_short_of_ntie_um=_number(table, "psd.short_of_ntie_um"),
        tie_height_um=_number(table, "ties.activ_height_um"),
        spine_width_um=_number(table, "spine.width_um"),
        spine_origin_um=_number(table, "spine.track_origin_um"),
        spine_tracks=_track_table(table, "spine.tracks", tuple(SPINE_PHASES)),
        dice_spine_tracks=_track_table(table, "dice_spine.tracks", tuple(DICE_PHASES)),
        dice_copy_spacing_um=_number(table, "dice_spine.copy_spacing_um"),
        clock_rows=_clock_rows(table, "clock_rows"),
        pin_width_um=_number(table, "pins.width_um"),
        pin_length_um=_number(table, "pins.length_um"),
        pin_track=_integer(table, "pins.track"),
        pin_y_um=_number(table, "pins.y_um"),
        strap_width_um=_number(table, "straps.width_um"),
        strap_pad_layers=_layer_list(table, "straps.pad_layers"),
        strap_pad_width_um=_number(table, "straps.pad_width_um"),
        strap_pad_height_um=_number(table, "straps.pad_height_um"),
        strap_tracks=_track_table(table, "straps.tracks", ("VSS", "VDD")),
        storage_pitches=_integer(table, "heights.storage_pitches"),
        driver_pitches=_pitch_list(table, "heights.driver_pitches"),
        tap_pitches=_pitch_list(table, "heights.tap_pitches"),
        endcap_um=_number(table, "heights.endcap_um"),
    )
    names = [_get(table, key) for key in ("rails.layer", "spine.layer", "pins.layer",
                                          "straps.layer", "routing.pins_only")]
    names += _get(table, "routing.inside")
    names += list(template.strap_pad_layers)
    for name in names:
        if not isinstance(name, str) or f"{name}.drawing" not in kit.layers():
            raise TemplateError(f"template: {name!r} is no layer of the kit's layer map")

    # check the numbers against each other
    t = template
    for name, value in vars(t).items():
        if name.endswith("_um") and not t.on_grid(value):
            raise TemplateError(f"template: {name} = {value} is off the {t.grid_um} um grid")

    # Rails, ties, spines, pins and straps are centred on a line of the grid, so an odd number
    # of grid steps would put both of their edges off the grid.
    for name in ("rail_width_um", "tie_height_um", "spine_width_um", "pin_width_um",
                 "strap_width_um", "strap_pad_width_um", "strap_pad_height_um"):
        value = getattr(t, name)
        if not _whole(value, 2 * t.grid_um):
            raise TemplateError(f"template: {name} = {value} is centred, so its edges fall off "
                                f"the {t.grid_um} um grid")

    if not _whole(t.pitch_um, t.site_um):
        raise TemplateError(f"template: bit pitch {t.pitch_um} um is no whole number of "
                            f"{t.site_um} um sites")
    if not math.isclose(t.pitch_um, t.bit_sites * t.site_um, abs_tol=1e-9):
        raise TemplateError(f"template: bit pitch {t.pitch_um} um is not {t.bit_sites} sites")
    if not math.isclose(t.pitch_um, t.bit_tracks * t.track_um, abs_tol=1e-9):
        raise TemplateError(f"template: bit pitch {t.pitch_um} um is not {t.bit_tracks} tracks")
    if not math.isclose(t.pin_y_um, t.pin_track * t.track_um, abs_tol=1e-9):
        raise TemplateError(f"template: pin y {t.pin_y_um} um is not on track {t.pin_track}")
    if not 0 < t.pin_track < t.bit_tracks:
        raise TemplateError(f"template: pin track {t.pin_track} is outside the bit")
    if not t.nwell_from_vss_um < t.pitch_um:
        raise TemplateError("template: NWell starts above the bit")

    # space the copies of each DICE phase
    for sites, spines in t.dice_spine_tracks.items():
        for phase in ("CLK", "CLKB"):
            first, second = (net for net in spines if DICE_PHASES[net] == phase)
            edge = abs(t.track_x(spines[first]) - t.track_x(spines[second])) - t.spine_width_um
            if (edge < t.dice_copy_spacing_um
                    and not math.isclose(edge, t.dice_copy_spacing_um, abs_tol=1e-9)):
                raise TemplateError(f"template: {first} on track {spines[first]} and {second} on "
                                    f"track {spines[second]} of a {sites}-site DICE slice are "
                                    f"{round(edge, 4):g} um apart edge to edge, closer than the "
                                    f"{t.dice_copy_spacing_um:g} um that the copies of a phase "
                                    "need")

    # pair every strap width with spines
    kinds = (("", t.spine_tracks, SPINE_PHASES), (" DICE", t.dice_spine_tracks, DICE_PHASES))
    for sites in t.strap_tracks:
        if not any(sites in tracks for _, tracks, _ in kinds):
            raise TemplateError(f"template: strap tracks for {sites} sites have no spine tracks "
                                "of either kind, unhardened or DICE")
    for kind, tracks, _ in kinds:
        for sites in tracks:
            if sites not in t.strap_tracks:
                raise TemplateError(f"template:{kind} spine tracks for {sites} sites have no "
                                    "strap tracks")

    # check the straps against the spines
    for kind, tracks, phases in kinds:
        for sites, spines in tracks.items():
            for rail, strap in t.strap_tracks[sites].items():
                for net, track in spines.items():
                    if strap == track:
                        raise TemplateError(f"template: {rail} strap on track {strap} lies on the "
                                            f"{net} spine of a {sites}-site{kind} slice")

                # A clock reaches its gates on a Metal2 row that starts at one of its spines and
                # runs over one rail, so a strap pad on that side of the rail would land in the
                # row and short the two.
                clock = t.clock_rows[rail]
                own = min((abs(strap - track), net) for net, track in spines.items()
                          if phases[net] == clock)
                other = min((abs(strap - track), net) for net, track in spines.items()
                            if phases[net] != clock)
                if own[0] <= other[0]:
                    raise TemplateError(f"template: {rail} strap on track {strap} is on the "
                                        f"{clock} side of a {sites}-site{kind} slice, where the "
                                        f"{clock} row runs over the {rail} rail ({own[1]} on "
                                        f"track {spines[own[1]]} is no farther than {other[1]} "
                                        f"on track {spines[other[1]]})")
    return template
