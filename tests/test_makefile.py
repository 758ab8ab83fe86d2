# Each build step's prerequisites against the modules it imports
import ast
import os
import re
import subprocess

import pytest

from conftest import ROOT

CASES = os.path.join(ROOT, 'tests', 'cases')
STEP = re.compile(r'-m (icor\.\w+)')
TARGET = re.compile(r'^([^#\t\s][^:]*?):(?![=:])\s*(.*)$')


class MakefileError(Exception):
    pass


def reached(module, root=ROOT, seen=None):
    """Files of icor/ that a module reaches, through imports at any depth and the Tcl scripts it names."""
    seen = set() if seen is None else seen
    path = os.path.join(root, *module.split('.')) + '.py'
    if path in seen:
        return seen
    if not os.path.isfile(path):
        raise MakefileError(f'{module} has no source at {path}')
    seen.add(path)
    with open(path) as handle:
        tree = ast.parse(handle.read(), path)
    for node in ast.walk(tree):
        names = []
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.module == 'icor':
            names = [f'icor.{alias.name}' for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith('icor.'):
            names = [node.module]
        elif isinstance(node, ast.Constant) and isinstance(node.value, str) and node.value.endswith('.tcl'):
            seen.add(os.path.join(root, 'icor', 'magic', node.value))
        for name in names:
            if name.startswith('icor.'):
                reached('.'.join(name.split('.')[:2]), root, seen)
    return seen


def template_imports(path, root=ROOT):
    """Modules that a template file loads, with what they reach."""
    with open(os.path.join(root, path)) as handle:
        tree = ast.parse(handle.read(), path)
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.module and node.module.startswith('icor.'):
            reached(node.module, root, found)
    return found


def database(makefile):
    """Rules (target, prerequisites, recipe) and variables, as make reads them."""
    folder = os.path.dirname(makefile)
    result = subprocess.run(['make', '-p', '-n', '-f', os.path.basename(makefile), '--eval',
                             'icor-database: ; @:', 'icor-database'],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise MakefileError(f'make cannot read {makefile}: {result.stderr.strip()}')
    variables = {}
    rules = []
    rule = None
    defining = False
    for line in result.stdout.splitlines():
        if defining or line.startswith('define '):
            defining = line != 'endef'
            continue
        if line.startswith('\t') and rule is not None:
            rule[2].append(line[1:])
            continue
        if line.startswith('#'):
            continue
        rule = None
        match = re.match(r'^([A-Za-z_][A-Za-z0-9_]*) :?= (.*)$', line)
        if match:
            variables[match.group(1)] = match.group(2)
            continue
        match = TARGET.match(line)
        if match:
            rule = (match.group(1).strip(), match.group(2).split('|')[0].split(), [])
            rules.append(rule)
    return rules, variables


def expand(text, variables, depth=4):
    for _ in range(depth):
        text = re.sub(r'\$\(([A-Za-z_][A-Za-z0-9_]*)\)', lambda match: variables.get(match.group(1), match.group(0)),
                      text)
    return text


def missing_sources(makefile, root=ROOT):
    """For every rule that runs an icor module, the files its imports reach that it does not list."""
    rules, variables = database(makefile)
    phony = set()
    for target, prerequisites, _ in rules:
        if target == '.PHONY':
            phony.update(prerequisites)
    steps = 0
    missing = {}
    closures = {}
    for target, prerequisites, recipe in rules:
        modules = set(STEP.findall(expand('\n'.join(recipe), variables)))
        if not modules or target in phony:
            continue
        steps += 1
        needed = set()
        for module in modules:
            if module not in closures:
                closures[module] = reached(module, root)
            needed |= closures[module]
        for prerequisite in prerequisites:
            if prerequisite.startswith('templates/') and prerequisite.endswith('.py'):
                if prerequisite not in closures:
                    closures[prerequisite] = template_imports(prerequisite, root)
                needed |= closures[prerequisite]
        listed = {os.path.join(root, prerequisite) for prerequisite in prerequisites}
        lost = sorted(os.path.relpath(path, root) for path in needed - listed)
        if lost:
            missing[target] = lost
    if not steps:
        raise MakefileError(f'{makefile} has no rule that runs an icor module')
    return missing


def test_every_step_lists_the_modules_it_reaches():
    print('reading the Makefile database with make -p -n')
    missing = missing_sources(os.path.join(ROOT, 'Makefile'))
    for target, lost in sorted(missing.items()):
        print(f'{target}: lacks {" ".join(lost)}')
    assert not missing


def test_a_step_without_a_module_it_imports_is_found():
    # the placer imports the router, which this rule leaves out
    missing = missing_sources(os.path.join(CASES, 'makefile_without_router', 'Makefile'))
    print(missing)
    assert set(missing) == {'build/inv_1/raw.gds'}
    assert 'icor/route.py' in missing['build/inv_1/raw.gds']
    assert 'icor/sky130.py' not in missing['build/inv_1/raw.gds']


def test_a_template_prerequisite_brings_its_imports():
    missing = missing_sources(os.path.join(CASES, 'makefile_without_kit_rules', 'Makefile'))
    print(missing)
    assert missing == {'build/site.lef': ['icor/sky130.py']}


def test_an_import_inside_a_function_and_a_named_script_count():
    root = os.path.join(CASES, 'imports')
    found = {os.path.relpath(path, root) for path in reached('icor.step', root)}
    print(f'icor.step reaches {sorted(found)}')
    assert found == {'icor/step.py', 'icor/helper.py', 'icor/deep.py', 'icor/magic/step.tcl'}


@pytest.mark.parametrize('case, words', [
    ('makefile_garbled', 'make cannot read'),
    ('makefile_no_steps', 'has no rule that runs an icor module'),
])
def test_an_unreadable_makefile_fails(case, words):
    with pytest.raises(MakefileError, match=words):
        missing_sources(os.path.join(CASES, case, 'Makefile'))
