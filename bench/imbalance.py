#!/usr/bin/env python3
import math
import sys

from postlib import input_path, read_text


class ImbalanceError(Exception):
    pass


# Lines GROUP POINT C_A C_B, capacitances in fF.
def read_points(path):
    groups = {}
    text = read_text(path, "capacitance file", ImbalanceError)
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 4:
            raise ImbalanceError(f"{path}:{number}: expected GROUP POINT C_A C_B, got '{line}'")
        group = fields[0]
        if not group.replace("_", "").isalnum():
            raise ImbalanceError(f"{path}:{number}: bad group name '{group}'")
        try:
            point, c_a, c_b = (float(field) for field in fields[1:])
        except ValueError:
            raise ImbalanceError(f"{path}:{number}: not a number in '{line}'") from None
        if not all(math.isfinite(value) for value in (point, c_a, c_b)):
            raise ImbalanceError(f"{path}:{number}: value is not finite in '{line}'")
        if c_a <= 0 or c_b <= 0:
            raise ImbalanceError(f"{path}:{number}: capacitance not positive in '{line}'")
        points = groups.setdefault(group, [])
        if any(point == seen for seen, _, _ in points):
            raise ImbalanceError(f"{path}:{number}: point {point:g} of {group} given twice")
        points.append((point, c_a, c_b))
    return groups


# against the mean of the two
def imbalance_pct(c_a, c_b):
    return 100.0 * abs(c_a - c_b) / ((c_a + c_b) / 2.0)


def worst(points):
    """The point of largest imbalance, the first of equal ones."""
    best = None
    for point in points:
        if best is None or imbalance_pct(*point[1:]) > imbalance_pct(*best[1:]):
            best = point
    return best


def main(arguments):
    path = input_path(arguments, "imbalance.txt", "imbalance.py [FILE]", "capacitance file")
    try:
        groups = read_points(path)
    except ImbalanceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for group, points in groups.items():
        point, c_a, c_b = worst(points)
        print(f"imb_{group}_pct = {imbalance_pct(c_a, c_b):.6g}")
        print(f"{group}_c_a_ff = {c_a:.6g}")
        print(f"{group}_c_b_ff = {c_b:.6g}")
        if len(points) > 1:
            print(f"{group}_worst_at = {point:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
