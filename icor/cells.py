# Logic of the library's cells
import itertools
import re

# inputs and output functions, in Liberty's syntax
LOGIC = {
    'dvnand2': (['A', 'AB', 'B', 'BB'], {'Y': '!(A&B)', 'YB': '(A&B)'}),
    'dvxor2': (['A', 'AB', 'B', 'BB'], {'Y': '(A^B)', 'YB': '!(A^B)'}),
    'dvmaj3': (['A', 'AB', 'B', 'BB', 'C', 'CB'], {'Y': '((A&B)|(A&C)|(B&C))', 'YB': '!((A&B)|(A&C)|(B&C))'}),
    's2d': (['A'], {'Y': 'A', 'YB': '!A'}),
    'd2s': (['A', 'AB'], {'Y': 'A'}),
    'inv': (['A'], {'Y': '!A'}),
    'buf': (['A'], {'X': 'A'}),
    'conb': ([], {'HI': '1', 'LO': '0'}),
    'tap': ([], {}),
    'fill': ([], {}),
}
EXPRESSION = re.compile(r'[A-Z][A-Z0-9]*|[01!&|^()]|\s+')


class CellError(Exception):
    pass


def topology(cell):
    """dvnand2 for dvnand2_1 and dvnand2_2."""
    return re.sub(r'_\d+$', '', cell.split('__')[-1])


def drive(cell):
    """2 for dvnand2_2."""
    match = re.search(r'_(\d+)$', cell)
    if not match:
        raise CellError(f'{cell}: the name gives no drive strength')
    return int(match.group(1))


def logic(cell):
    name = topology(cell)
    if name not in LOGIC:
        raise CellError(f'{cell}: no logic is known for the cell {name}')
    inputs, functions = LOGIC[name]
    return list(inputs), dict(functions)


def pairs(inputs):
    """Input groups that switch together: a rail and its complement, or a lone input."""
    groups = []
    for name in inputs:
        if name.endswith('B') and name[:-1] in inputs:
            continue
        groups.append((name, name + 'B') if name + 'B' in inputs else (name,))
    return groups


def evaluate(function, levels):
    """0 or 1 of a Liberty function at the given input levels."""
    if ''.join(EXPRESSION.findall(function)) != function:
        raise CellError(f'cannot read the function {function!r}')
    names = set(re.findall(r'[A-Z][A-Z0-9]*', function))
    if names - set(levels):
        raise CellError(f'{function}: no level for {", ".join(sorted(names - set(levels)))}')
    return eval(function.replace('!', '~'), {'__builtins__': {}}, {name: levels[name] for name in names}) & 1


def levels_of(groups, state):
    """Input levels of a state, one bit per group, the complement the opposite of its rail."""
    levels = {}
    for group, bit in zip(groups, state):
        levels[group[0]] = bit
        if len(group) == 2:
            levels[group[1]] = 1 - bit
    return levels


def tour(count):
    """States that switch every group both ways at every state of the others, from all zeros and back."""
    edges = {state: [state[:k] + (1 - state[k],) + state[k + 1:] for k in range(count)]
             for state in itertools.product((0, 1), repeat=count)}
    start = (0,) * count
    stack, path = [start], []
    while stack:
        state = stack[-1]
        if edges[state]:
            stack.append(edges[state].pop(0))
        else:
            path.append(stack.pop())
    return path[::-1]


def events(inputs, step, first):
    """Each input group switching both ways at every state of the others: (time, moved group, levels before, after)."""
    groups = pairs(inputs)
    states = tour(len(groups))
    found = []
    for number, (before, after) in enumerate(zip(states, states[1:])):
        moved = next(k for k in range(len(groups)) if before[k] != after[k])
        found.append((first + number * step, groups[moved], levels_of(groups, before), levels_of(groups, after)))
    return found


def legal_states(inputs):
    """Input levels of every legal state, each pair complementary."""
    groups = pairs(inputs)
    return [levels_of(groups, state) for state in itertools.product((0, 1), repeat=len(groups))]


def fanout(inputs, functions):
    """How a copy of a cell loads its driver: {output: the copy's input}, and the levels of its other inputs.

    Y and YB drive the copy's first input pair, or a single output its first
    input, and the other inputs take the first state in which that input
    switches an output of the copy.
    """
    groups = pairs(inputs)
    if sorted(functions) == ['Y', 'YB'] and groups and len(groups[0]) == 2:
        wired = {'Y': groups[0][0], 'YB': groups[0][1]}
    elif len(functions) == 1 and groups and len(groups[0]) == 1:
        wired = {next(iter(functions)): groups[0][0]}
    else:
        raise CellError(f'the outputs {", ".join(sorted(functions))} cannot drive the first input of a copy')
    for state in itertools.product((0, 1), repeat=len(groups) - 1):
        others = levels_of(groups[1:], state)
        low, high = ({**others, **levels_of(groups[:1], (bit,))} for bit in (0, 1))
        if any(evaluate(function, low) != evaluate(function, high) for function in functions.values()):
            return wired, others
    raise CellError('no state of the other inputs lets the first input switch an output')


def verilog_expression(function):
    return function.replace('!', '~')
