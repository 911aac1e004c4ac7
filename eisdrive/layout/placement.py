# ----------------------------------------------------------------------
# placement.py  Pair sites of the output array by branch
# ----------------------------------------------------------------------

from dataclasses import dataclass

DUMMY = 0
MOST_BRANCHES_PER_ROW = 6
SEARCH_STEPS = 200000


class PlacementError(ValueError):
    """A placement that breaks a rule of the output array."""


@dataclass(frozen=True)
class Placement:
    """Branch of every unit, unit rows from the bottom; units 2k and 2k + 1 share a source row.

    Branches are numbered from 1, and DUMMY marks a dummy unit of a spare
    site. None marks an empty site, which no drawn array may hold.
    """

    units: tuple
    pitch_nm: tuple

    @property
    def pair_rows(self):
        return len(self.units) // 2

    @property
    def columns(self):
        return len(self.units[0]) if self.units else 0

    def pairs(self):
        """Branch of each pair site by pair row, from the bottom."""
        return [[self.units[2 * row][column] for column in range(self.columns)] for row in range(self.pair_rows)]


# ---------------------------------------------------------------- rows

def row_offsets(rows):
    """Pair rows by distance from the centre row: 0, -1, +1, -2, +2 and so on."""
    half = rows // 2
    order = [0]
    for distance in range(1, half + 1):
        order += [-distance, distance]
    return order


def shares(pairs, half):
    """Ways to spread one branch's pairs over pair rows, fewest rows, best centred and most central first.

    Each way is a {row offset: pairs} map whose centroid lies within half a
    pair row of the centre row: the centre row alone, any two rows, or the
    three rows -j, 0 and +j with equal outer shares.
    """
    offsets = range(-half, half + 1)
    found = [{0: pairs}]
    for lower in offsets:
        for upper in offsets:
            if lower < upper:
                for count in range(1, pairs):
                    if 2 * abs(lower * count + upper * (pairs - count)) <= pairs:
                        found.append({lower: count, upper: pairs - count})
    for distance in range(1, half + 1):
        for side in range(1, pairs // 2 + 1):
            if pairs > 2 * side:
                found.append({-distance: side, 0: pairs - 2 * side, distance: side})

    # mean squared row distance, plus the centroid's square so that a
    # centroid at the tolerance weighs as one pair row of spread
    def preference(way):
        centroid = sum(offset * count for offset, count in way.items()) / pairs
        spread = sum(count * offset ** 2 for offset, count in way.items()) / pairs
        return len(way), round(spread + 4 * centroid ** 2, 9), sorted(way.items())

    return sorted(found, key=preference)


def split_rows_within(pairs, rows, columns, most_branches, most_steps=SEARCH_STEPS):
    """Pairs of each branch per pair row, found by a depth-first search.

    Each branch tries its ways in the order of shares(); the first complete
    assignment within the row capacity and the branches-per-row limit wins.
    The largest branches are held to the fewest central rows that can
    hold them.
    """
    if rows % 2 == 0:
        raise PlacementError(f"{rows} pair rows; the array needs an odd number")
    if sum(pairs) > rows * columns:
        raise PlacementError(f"{sum(pairs)} pairs do not fit {rows} x {columns} sites")
    half = rows // 2
    order = sorted(range(len(pairs)), key=lambda branch: (-pairs[branch], branch))
    ways = {branch: shares(pairs[branch], half) for branch in order}
    largest = max(pairs)
    band = central_band([count for count in pairs if count == largest], rows, columns)
    for branch in order:
        if pairs[branch] == largest:
            ways[branch] = [way for way in ways[branch] if all(abs(offset) <= band for offset in way)]
    free = {offset: columns for offset in range(-half, half + 1)}
    present = {offset: 0 for offset in free}
    chosen = {}
    steps = 0

    def fits(way):
        return all(free[offset] >= count and present[offset] < most_branches for offset, count in way.items())

    def assign(position):
        nonlocal steps
        if position == len(order):
            return True
        branch = order[position]
        rest = order[position:]
        # every branch left needs a row with room, and a branch of one pair the centre row
        if len(rest) > sum(most_branches - count for count in present.values()):
            return False
        if sum(pairs[other] == 1 for other in rest) > most_branches - present[0]:
            return False
        for way in ways[branch]:
            steps += 1
            if steps > most_steps:
                raise PlacementError(f"no split of {list(pairs)} pairs over {rows} pair rows of {columns} sites "
                                     f"found within {most_steps} steps")
            if not fits(way):
                continue
            for offset, count in way.items():
                free[offset] -= count
                present[offset] += 1
            chosen[branch] = way
            if assign(position + 1):
                return True
            for offset, count in way.items():
                free[offset] += count
                present[offset] -= 1
        return False

    if not assign(0):
        raise PlacementError(f"no split of {list(pairs)} pairs over {rows} pair rows of {columns} sites keeps "
                             f"every branch centred with at most {most_branches} branches per row")
    return [chosen[branch] for branch in range(len(pairs))]


def split_rows(pairs, rows, columns):
    """The split with the fewest branches in its fullest row, up to MOST_BRANCHES_PER_ROW.

    Fewer branches in a row leave a free track between their source tracks,
    which halves their coupling.
    """
    failure = None
    for most in range(max(1, -(-len(pairs) // rows)), MOST_BRANCHES_PER_ROW + 1):
        try:
            return split_rows_within(pairs, rows, columns, most)
        except PlacementError as error:
            failure = error
    raise failure


# ---------------------------------------------------------------- columns

def place_row(counts, columns, moments, totals):
    """Branch of each site of one pair row from its counts {branch: pairs}.

    Odd pairs go nearest the centre column, smallest branches first and two
    at each distance, each on the side that pulls its branch's running
    column moment back to zero;
    the rest go as mirrored pairs outward, larger branches nearer the
    centre. Dummy pairs come last, so an odd dummy pair may take an odd
    site near the centre.
    """
    if columns % 2 == 0:
        raise PlacementError(f"{columns} columns in a pair row; the row needs an odd number so that it has a "
                             f"centre column")
    spare = columns - sum(counts.values())
    if spare < 0:
        raise PlacementError(f"{sum(counts.values())} pairs in a row of {columns} sites")
    items = sorted(counts.items(), key=lambda item: (-item[1], item[0]))
    if spare:
        items.append((DUMMY, spare))
    centre = columns // 2
    row = [None] * columns
    odd = [branch for branch, count in items if count % 2]
    odd.sort(key=lambda branch: (branch == DUMMY, totals.get(branch, 0), branch))
    distance = 0
    for index, branch in enumerate(odd):
        if index == 0:
            row[centre] = branch
            continue
        distance = (index + 1) // 2
        sites = (centre - distance, centre + distance)
        free = [site for site in sites if row[site] is None]
        if branch != DUMMY and len(free) == 2:
            free.sort(key=lambda site: abs(moments.get(branch, 0) + site - centre))
        row[free[0]] = branch
        if branch != DUMMY:
            moments[branch] = moments.get(branch, 0) + free[0] - centre
    distance += 1
    for branch, count in items:
        for _ in range(count // 2):
            row[centre - distance] = row[centre + distance] = branch
            distance += 1
    return row


def place(counts, rows, columns, pitch_nm):
    """The placement of the units of each branch on a rows x columns grid of pair sites."""
    if any(count % 2 for count in counts):
        raise PlacementError(f"counts {list(counts)} must be even; units come in source-sharing pairs")
    if columns % 2 == 0:
        raise PlacementError(f"{columns} columns; the array needs an odd number so that it has a centre column")
    pairs = [count // 2 for count in counts]
    split = split_rows(pairs, rows, columns)
    half = rows // 2
    moments = {}
    totals = {branch: count for branch, count in enumerate(pairs, start=1)}
    grid = []
    for offset in range(-half, half + 1):
        present = {branch + 1: shares[offset] for branch, shares in enumerate(split) if shares.get(offset)}
        grid.append(place_row(present, columns, moments, totals))
    units = []
    for row in grid:
        units += [tuple(row), tuple(row)]
    return Placement(tuple(units), tuple(pitch_nm))


# ---------------------------------------------------------------- check

def centroids(placement):
    """Centroid offset of each branch from the array centre in nm, as (dx, dy) fractions of unit sums.

    Returns {branch: (sum_x, sum_y, units)} in integer nm, so that a
    tolerance compares exactly: |sum_x| <= tolerance * units.
    """
    pitch_x, pitch_y = placement.pitch_nm
    rows, columns = len(placement.units), placement.columns
    found = {}
    for row, line in enumerate(placement.units):
        for column, branch in enumerate(line):
            if branch in (None, DUMMY):
                continue
            # twice the offset, so that an even count of rows or columns stays in integers
            x = (2 * column - (columns - 1)) * pitch_x
            y = (2 * row - (rows - 1)) * pitch_y
            sum_x, sum_y, units = found.get(branch, (0, 0, 0))
            found[branch] = (sum_x + x, sum_y + y, units + 1)
    return {branch: (sum_x, sum_y, 2 * units) for branch, (sum_x, sum_y, units) in found.items()}


def check(placement, counts, tolerance_nm):
    """Refuse a placement that breaks a rule of the array, naming the first rule it breaks."""
    units = placement.units
    if not units or len(units) % 2 or len({len(line) for line in units}) != 1:
        raise PlacementError("the unit grid must have an even number of unit rows of equal length")
    rows = placement.pair_rows
    if rows % 2 == 0:
        raise PlacementError(f"{rows} pair rows; the array needs an odd number")
    for row in range(rows):
        for column in range(placement.columns):
            lower, upper = units[2 * row][column], units[2 * row + 1][column]
            if lower is None or upper is None:
                raise PlacementError(f"pair row {row + 1}, column {column + 1} is empty, which splits the "
                                     f"source row; a spare site holds a dummy pair")
            if lower != upper:
                raise PlacementError(f"pair row {row + 1}, column {column + 1} joins branches {lower} and "
                                     f"{upper} in one source row")
    found = {}
    for line in units:
        for branch in line:
            found[branch] = found.get(branch, 0) + 1
    for branch, count in enumerate(counts, start=1):
        if found.get(branch, 0) != count:
            raise PlacementError(f"branch {branch} has {found.get(branch, 0)} units placed, not {count}")
    extra = sorted(set(found) - set(range(len(counts) + 1)))
    if extra:
        raise PlacementError(f"branches {extra} are not in the record")
    for row, line in enumerate(placement.pairs()):
        present = sorted(set(line) - {DUMMY})
        if len(present) > MOST_BRANCHES_PER_ROW:
            raise PlacementError(f"pair row {row + 1} holds {len(present)} branches {present}, more than "
                                 f"{MOST_BRANCHES_PER_ROW}")
    tolerance_x, tolerance_y = tolerance_nm
    for branch, (sum_x, sum_y, units_twice) in sorted(centroids(placement).items()):
        # sums hold twice each offset, so the limit is tolerance * 2 * units
        for axis, total, tolerance in (("x", sum_x, tolerance_x), ("y", sum_y, tolerance_y)):
            if abs(total) > tolerance * units_twice:
                raise PlacementError(f"branch {branch}: centroid {axis} is {total / units_twice:+.1f} nm from "
                                     f"the centre, beyond {tolerance} nm")
    largest = max(counts)
    band = central_band([count // 2 for count in counts if count == largest], rows, placement.columns)
    for row, line in enumerate(placement.pairs()):
        if abs(row - rows // 2) > band:
            inside = sorted({branch for branch in line if branch != DUMMY and counts[branch - 1] == largest})
            if inside:
                raise PlacementError(f"pair row {row + 1} holds largest branches {inside} outside the central "
                                     f"{2 * band + 1} pair rows")


def central_band(pairs, rows, columns):
    """Half-width in pair rows of the fewest central rows that hold these pairs."""
    for half in range(rows // 2 + 1):
        if (2 * half + 1) * columns >= sum(pairs):
            return half
    return rows // 2


# ---------------------------------------------------------------- view

def text(placement, counts, source):
    """The placement as a map of pair sites, top row first, with each branch's centroid."""
    lines = [f"# Generated by eisdrive layout from {source}; pair sites by branch, top pair row first, "
             f"-- a dummy pair", f"# pitch {placement.pitch_nm[0]} x {placement.pitch_nm[1]} nm, "
             f"{placement.pair_rows} pair rows of {placement.columns} sites"]
    pairs = placement.pairs()
    for row in range(placement.pair_rows - 1, -1, -1):
        lines.append(f"{row + 1:2d}  " + " ".join("--" if branch == DUMMY else f"{branch:02d}"
                                                   for branch in pairs[row]))
    lines.append("")
    lines.append("branch  units  rows  dx nm    dy nm")
    for branch, (sum_x, sum_y, units_twice) in sorted(centroids(placement).items()):
        rows = sorted({row + 1 for row, line in enumerate(pairs) if branch in line})
        lines.append(f"{branch:6d}  {counts[branch - 1]:5d}  {len(rows):4d}  {sum_x / units_twice:+7.1f}  "
                     f"{sum_y / units_twice:+7.1f}")
    return "\n".join(lines) + "\n"
