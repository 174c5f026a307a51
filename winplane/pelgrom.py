"""Pelgrom figure of threshold mismatch from the kit's own mismatch constants."""

import ast
import functools
import math
import numbers
import os
import re
from pathlib import Path

from winplane.wilson import positive_number

GLOBAL_FILE = "models_global.spice"
FET_FILE = "models_fet.spice"


class PelgromError(ValueError):
    pass


def not_negative(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{name} = {value!r} must be a finite number, zero or above")
    return float(value)


def models_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PelgromError("PDK_ROOT is not set")
    folder = Path(root, "sky130A", "libs.tech", "combined", "continuous")
    if not folder.is_dir():
        raise PelgromError(f"the kit's continuous models are missing: {folder}")
    return folder


def _folder(folder):
    return models_folder() if folder is None else Path(folder)


# SPICE reading

def _statements(path):
    """Lower-case statements of a SPICE file, with comments dropped and continuations joined."""
    try:
        text = path.read_text()
    except OSError as error:
        raise PelgromError(f"{path} can't be read: {error.strerror}") from None
    statements = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise PelgromError(f"{path} begins with a continuation line")
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


@functools.lru_cache(maxsize=None)
def _constants(path):
    constants = {}
    for statement in _statements(path):
        for match in re.finditer(r"(?<![\w.])sw_mm_vth0_(\w+)\s*=\s*(\S+)", statement):
            constants.setdefault(match[1], []).append(match[2])
    return constants


@functools.lru_cache(maxsize=None)
def _subcircuits(path):
    blocks, current = {}, None
    for statement in _statements(path):
        words = statement.split()
        if words[0] == ".subckt" and len(words) > 1:
            current = []
            blocks.setdefault(words[1], []).append(current)
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current.append(statement)
    return blocks


def matching_constant(device, folder=None):
    """Threshold matching constant A of a device, in V*um."""
    path = _folder(folder) / GLOBAL_FILE
    values = _constants(path).get(device.lower(), [])
    if len(values) != 1:
        count = "no" if not values else f"{len(values)} values of"
        raise PelgromError(f"{path}: {device} has {count} sw_mm_vth0_{device}")
    try:
        constant = float(values[0])
    except ValueError:
        raise PelgromError(f"{path}: sw_mm_vth0_{device} = {values[0]} is not a plain number") from None
    if not math.isfinite(constant) or constant <= 0:
        raise PelgromError(f"{path}: sw_mm_vth0_{device} = {values[0]} must be above zero")
    return constant


# Expression trees

def _parse(text, complain):
    try:
        return ast.parse(text, mode="eval").body
    except SyntaxError:
        complain(f"{{{text}}} is not an expression we can read")


def _terms(node, sign=1):
    if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub)):
        yield from _terms(node.left, sign)
        yield from _terms(node.right, -sign if isinstance(node.op, ast.Sub) else sign)
    else:
        yield sign, node


def _product(node):
    """Leftmost operand of a chain of * and /, and the (operator, operand) pairs that follow it."""
    factors = []
    while isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Mult, ast.Div)):
        factors.append((node.op, node.right))
        node = node.left
    return node, factors[::-1]


def _gauss_count(node):
    return sum(isinstance(item, ast.Call) and isinstance(item.func, ast.Name) and item.func.id == "agauss"
               for item in ast.walk(node))


def _names(node):
    return {item.id for item in ast.walk(node) if isinstance(item, ast.Name)}


def _holds_term(node, term):
    found = [sign for sign, item in _terms(node) if ast.dump(item) == ast.dump(term)]
    return found == [1] and _gauss_count(node) == 1


def _evaluate(node, w, l):
    # Evaluate by hand rather than with eval() so that only + - * /, numbers, w and l get through.
    if isinstance(node, ast.Constant) and type(node.value) in (int, float):
        return float(node.value)
    if isinstance(node, ast.Name) and node.id in ("w", "l"):
        return w if node.id == "w" else l
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        return -_evaluate(node.operand, w, l)
    if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
        left, right = _evaluate(node.left, w, l), _evaluate(node.right, w, l)
        if isinstance(node.op, ast.Add):
            return left + right
        if isinstance(node.op, ast.Sub):
            return left - right
        if isinstance(node.op, ast.Mult):
            return left * right
        return left / right
    raise ValueError(ast.unparse(node))


# Geometry factor

def _assignments(statements, name):
    values = []
    for statement in statements:
        for match in re.finditer(rf"(?<![\w.]){name}\s*=\s*", statement):
            braced = re.match(r"\{([^{}]*)\}", statement[match.end():])
            values.append(braced[1] if braced else None)
    return values


@functools.lru_cache(maxsize=None)
def _geometry(path, device):
    """The factors that scale the random VT term of a device, or () when nothing scales it."""
    def complain(reason):
        raise PelgromError(f"{path}: {device}: {reason}")

    blocks = _subcircuits(path).get(device.lower(), [])
    if len(blocks) != 1:
        complain("no subcircuit of that name" if not blocks else f"{len(blocks)} subcircuits of that name")
    block = blocks[0]

    delvto = _assignments(block, "delvto")
    if len(delvto) != 1 or delvto[0] is None:
        complain("expected exactly one delvto = {...}")
    swx_vth = _assignments(block, "swx_vth")
    if len(swx_vth) > 1 or swx_vth == [None]:
        complain("expected at most one swx_vth = {...}")

    term = _parse(f"sw_mm_vth0_{device.lower()}*mismatch_factor*mc_mm_switch*agauss(0,1.0,1)/sqrt(l*w*mult)",
                  complain)
    shift = _parse(delvto[0], complain)
    random = _parse(swx_vth[0], complain) if swx_vth else None

    # swx_vth times a geometry product
    base, factors = _product(shift)
    if isinstance(base, ast.Name) and base.id == "swx_vth" and factors and isinstance(factors[0][0], ast.Mult):
        if random is None or not _holds_term(random, term):
            complain("delvto scales swx_vth, but swx_vth does not add the sw_mm_vth0 AGAUSS term")
        return tuple(factors)

    # mismatch term added on its own
    if _holds_term(shift, term):
        if "swx_vth" in _names(shift) and (random is None or _gauss_count(random)):
            complain("delvto adds the sw_mm_vth0 AGAUSS term but also uses a swx_vth that is missing or random")
        return ()

    complain(f"delvto = {{{delvto[0]}}} is not a form we can read the mismatch term from")


def geometry_factor(device, w, l, folder=None):
    """Factor G(w, l) that the kit applies to the random VT term of a device (w, l in um)."""
    w, l = positive_number("w", w), positive_number("l", l)
    path = _folder(folder) / FET_FILE
    factor = 1.0
    for operator, node in _geometry(path, device):
        try:
            value = _evaluate(node, w, l)
        except ValueError as error:
            raise PelgromError(f"{path}: {device}: the geometry factor of delvto uses {error}, "
                               "but only numbers, + - * /, w and l are allowed") from None
        except ZeroDivisionError:
            raise PelgromError(f"{path}: {device}: delvto divides by zero at w={w:g}, l={l:g}") from None
        factor = factor * value if isinstance(operator, ast.Mult) else factor / value
    if not math.isfinite(factor) or factor <= 0:
        raise PelgromError(f"{path}: {device}: geometry factor {factor:g} at w={w:g}, l={l:g} is not above zero")
    return factor


# Hand figures

def vt_sigma(device, w, l, mult=1, folder=None):
    """Sigma of the VT shift of one instance in volts, with mismatch_factor = 1 (w, l in um)."""
    w, l, mult = positive_number("w", w), positive_number("l", l), positive_number("mult", mult)
    return matching_constant(device, folder) * geometry_factor(device, w, l, folder) / math.sqrt(l * w * mult)


def finger_sigma(device, w_finger, l, fingers, folder=None):
    """Sigma of the mean VT of separate one-finger instances, as Magic extracts a multi-finger device."""
    if isinstance(fingers, bool) or not isinstance(fingers, numbers.Integral) or fingers < 1:
        raise ValueError(f"fingers = {fingers!r} must be a whole number, one or more")
    return vt_sigma(device, w_finger, l, folder=folder) / math.sqrt(fingers)


def difference_sigma(*sigmas):
    if len(sigmas) < 2:
        raise ValueError(f"a difference needs at least two sigmas, got {len(sigmas)}")
    return math.sqrt(sum(not_negative("sigma", sigma) ** 2 for sigma in sigmas))


def current_sigma_pct(vt_sigma_v, slope_v):
    """Current mismatch in percent for a VT sigma in weak inversion, where slope_v is n*U_T in volts."""
    return 100 * not_negative("vt_sigma_v", vt_sigma_v) / positive_number("slope_v", slope_v)
