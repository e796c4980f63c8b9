import dataclasses


def divide_round(numerator, denominator):
    """Nearest integer to numerator / denominator, halves rounded up."""
    if denominator <= 0:
        raise ValueError("denominator must be positive")
    return (2 * numerator + denominator) // (2 * denominator)


def spread(vertices):
    return max(max(column) - min(column) for column in zip(*vertices))


@dataclasses.dataclass
class Outcome:
    vertex: tuple
    record: object
    evaluations: int
    converged: bool
    timed_out: bool


class Budget(Exception):
    pass


def minimize(measure, cost, start, steps, limit, accept=lambda record: True):
    """Integer Nelder-Mead with restarts.

    measure(vertex) returns the vertex as the measurement left it (it may
    move the coordinates it measured) and a record, and counts as one
    evaluation; cost(record) gives its integer objective. Costs are
    recomputed at every comparison because the objective may change as
    records arrive. When every vertex lies within one code of the others, the
    simplex is built again around its best vertex with the first steps, their
    signs flipped at each restart, and the search stops once a restart each
    way has found nothing better and accept(best record) holds. Otherwise it
    stops after limit evaluations.
    """
    start = tuple(int(value) for value in start)
    if len(steps) != len(start):
        raise ValueError("one step per coordinate")
    size = len(start)
    count = 0

    def take(vertex):
        nonlocal count
        if count >= limit:
            raise Budget
        count += 1
        return measure(vertex)

    def combine(total, worst, scale_total, scale_worst, denominator):
        return tuple(divide_round(scale_total * t + scale_worst * w, denominator)
                     for t, w in zip(total, worst))

    def around(centre, sign=1):
        vertices = [centre]
        for axis, step in enumerate(steps):
            vertex = list(centre)
            vertex[axis] += sign * int(step)
            vertices.append(tuple(vertex))
        return vertices

    vertices, records = around(start), []
    converged = False
    try:
        for index, vertex in enumerate(vertices):
            vertices[index], record = take(vertex)
            records.append(record)
        anchor, sign, quiet = None, 1, 0

        while True:
            order = sorted(range(size + 1), key=lambda index: cost(records[index]))
            vertices = [vertices[index] for index in order]
            records = [records[index] for index in order]
            if spread(vertices) <= 1:
                quiet = quiet + 1 if vertices[0] == anchor else 0
                if quiet >= 2 and accept(records[0]):
                    converged = True
                    break
                sign = -sign
                anchor, best = vertices[0], records[0]
                vertices, records = around(anchor, sign), [best]
                for index in range(1, size + 1):
                    vertices[index], record = take(vertices[index])
                    records.append(record)
                continue

            worst = vertices[size]
            total = [sum(column) for column in zip(*vertices[:size])]
            reflected = combine(total, worst, 2, -size, size)
            reflected, reflected_record = take(reflected)
            reflected_cost = cost(reflected_record)

            # reflect or expand
            if reflected_cost < cost(records[0]):
                expanded = combine(total, worst, 3, -2 * size, size)
                expanded, expanded_record = take(expanded)
                if cost(expanded_record) < cost(reflected_record):
                    vertices[size], records[size] = expanded, expanded_record
                else:
                    vertices[size], records[size] = reflected, reflected_record
                continue
            if reflected_cost < cost(records[size - 1]):
                vertices[size], records[size] = reflected, reflected_record
                continue

            # contract
            if reflected_cost < cost(records[size]):
                contracted = combine(total, worst, 3, -size, 2 * size)
                bound = reflected_cost
                better = lambda value: value <= bound
            else:
                contracted = combine(total, worst, 1, size, 2 * size)
                bound = cost(records[size])
                better = lambda value: value < bound
            if contracted != worst:
                contracted, contracted_record = take(contracted)
                if better(cost(contracted_record)):
                    vertices[size], records[size] = contracted, contracted_record
                    continue

            # shrink toward the best vertex, rounding toward it so that the simplex always shrinks
            best = vertices[0]
            for index in range(1, size + 1):
                shrunk = tuple(b + int((v - b) / 2) for v, b in zip(vertices[index], best))
                vertices[index], records[index] = take(shrunk)
    except Budget:
        pass

    if not records:
        raise ValueError("time-out allows no evaluation")
    vertices = vertices[:len(records)]
    best = min(range(len(records)), key=lambda index: cost(records[index]))
    return Outcome(vertices[best], records[best], count, converged, not converged)
