"""Area prediction bench"""

import json
import math
from pathlib import Path

import klayout.db as kdb

from doorstep import netlist, predict

FIGURES = ("width_um", "height_um", "area_um2")


def read_footprints(sizing_paths):
    """{cell: (footprint, sizing path, ports, sized cell)} of every cell that the sizing files predict."""
    found = {}
    for argument in sizing_paths:
        path, wanted = predict.sizing_source(argument)
        try:
            data = json.loads(path.read_text())
        except FileNotFoundError:
            raise ValueError(f"{path}: no such sizing file") from None
        except (json.JSONDecodeError, UnicodeDecodeError) as problem:
            raise ValueError(f"{path}: not a sizing file ({problem})") from None
        cells = data.get("cells") if isinstance(data, dict) else None
        if not isinstance(cells, dict) or not cells:
            raise ValueError(f"{path}: no cells")

        # Take every cell's footprint, and refuse a cell that two files predict
        for name, cell in predict.taken(path, cells, wanted).items():
            prediction = cell.get("prediction") if isinstance(cell, dict) else None
            footprint = prediction.get("footprint") if isinstance(prediction, dict) else None
            if not isinstance(footprint, dict):
                raise ValueError(f"{path}: cell {name} has no predicted footprint; size it again")
            for key in FIGURES:
                value = footprint.get(key)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 \
                        or not math.isfinite(value):
                    raise ValueError(f"{path}: cell {name} has {key} = {value!r} in its footprint, "
                                     f"not a positive number")
            ports = cell.get("ports")
            if not isinstance(ports, list) or not all(isinstance(port, str) for port in ports):
                raise ValueError(f"{path}: cell {name} has no list of ports")
            if name in found:
                raise ValueError(f"cell {name} is predicted in both {found[name][1]} and {path}")
            found[name] = (footprint, path, ports, cell)
    return found


def netlist_ports(path):
    """{cell: ports} of every .subckt of a netlist, in lower case as SPICE reads them."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such netlist")
    found = {}
    for number, text in netlist.logical_lines(path):
        words = netlist.split_words(text)
        if words is None:
            netlist.fail(path, number, "a quoted or braced value is not closed")
        if words[0].lower() == ".subckt":
            name, ports, _ = netlist.subckt_header(words, path, number)
            found[name.lower()] = {port.lower() for port in ports}
    return found


def check_ports(names, footprints, netlist_path):
    """Stop unless every cell is a .subckt of the netlist with the ports of its sizing file."""
    subcircuits = netlist_ports(netlist_path)
    for name in names:
        ports = {port.lower() for port in footprints[name][2]}
        if name.lower() not in subcircuits:
            raise ValueError(f"{netlist_path}: no .subckt {name}, so its GDS is not the circuit that was extracted")
        if subcircuits[name.lower()] != ports:
            raise ValueError(f"{netlist_path}: .subckt {name} has the ports "
                             f"{' '.join(sorted(subcircuits[name.lower()]))}, while {footprints[name][1]} gives "
                             f"{' '.join(sorted(ports))}")


def find_gds(name, gds_dirs):
    """Return the one NAME.gds of the GDS folders, each given as FOLDER or FOLDER:CELL,CELL."""
    folders = [predict.sizing_source(folder) for folder in gds_dirs]
    paths = [folder / f"{name}.gds" for folder, wanted in folders if wanted is None or name in wanted]
    present = [path for path in paths if path.is_file()]
    if not present:
        raise ValueError(f"cell {name}: no {name}.gds in {', '.join(str(folder) for folder in gds_dirs)}")
    if len(present) > 1:
        raise ValueError(f"cell {name}: {' and '.join(map(str, present))} both hold it")
    return present[0]


def built_box(name, path):
    """Return the bounding box in um of the top cell NAME of a GDS file."""
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise ValueError(f"{path}: not a readable GDS file ({problem})") from None
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{path}: holds no cell {name}")
    if not cell.is_top():
        raise ValueError(f"{path}: cell {name} is placed in another cell, so it is not the top cell")
    box = cell.dbbox()
    if box.empty() or box.area() == 0:
        raise ValueError(f"{path}: cell {name} is empty")
    return box


def error_pct(predicted, built):
    """100 |predicted - built| / built."""
    return 100 * abs(predicted - built) / built


def floor_of(name, footprints):
    """The device floor of a cell in um2, stopping on a cell whose floor cannot be computed."""
    try:
        return predict.device_floor(footprints[name][3])["area_um2"]
    except ValueError as problem:
        raise ValueError(f"{footprints[name][1]}: cell {name} has no device floor ({problem})") from None


def compare(sizing_paths, gds_dirs, names=None, netlist_path=None):
    """[(cell, footprint, built box, error in %, device floor in um2)] for the named cells, or for every cell
    predicted.

    With a netlist, every cell must also be a .subckt of it with the ports of its sizing file.
    """
    footprints = read_footprints(sizing_paths)
    if names:
        missing = [name for name in names if name not in footprints]
        if missing:
            raise ValueError(f"no sizing file predicts {', '.join(missing)}")
        chosen = list(dict.fromkeys(names))
    else:
        chosen = list(footprints)
    if netlist_path is not None:
        check_ports(chosen, footprints, netlist_path)
    results = []
    for name in chosen:
        footprint = footprints[name][0]
        box = built_box(name, find_gds(name, gds_dirs))
        results.append((name, footprint, box, error_pct(footprint["area_um2"], box.area()), floor_of(name, footprints)))
    return results


def run(sizing_paths, gds_dirs, names=None, netlist_path=None):
    """Print one line per cell and the largest area error, then each cell's area ratio and the largest, and
    return that error."""
    results = compare(sizing_paths, gds_dirs, names, netlist_path)
    if netlist_path is not None:
        print(f"prediction: every cell is a .subckt of {netlist_path} with the ports of its sizing file")
    for name, footprint, box, error, _ in results:
        print(f"prediction: {name} predicted {footprint['width_um']:.3f} x {footprint['height_um']:.3f} um "
              f"({footprint['area_um2']:.2f} um2) against built {box.width():.3f} x {box.height():.3f} um "
              f"({box.area():.2f} um2), {error:.2f}%")
    worst = max(error for *_, error, _ in results)

    # Round up, so that an error just past the limit never prints under it
    print(f"area_error_pct = {math.ceil(worst * 1000 - 1e-9) / 1000:.3f}")

    # Print each built area against its device floor
    ratios = []
    for name, _, box, _, floor in results:
        ratios.append(box.area() / floor)
        print(f"prediction: {name} area ratio {ratios[-1]:.2f} ({box.area():.1f} um2 against a device floor of "
              f"{floor:.1f} um2)")
    print(f"area_ratio_max = {max(ratios):.3f}")
    return worst
