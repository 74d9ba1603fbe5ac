from kw.limits import (LENGTH_MAX, NF_MAX, PRIMITIVES, RINGS, STACKS, TABLE, TAP_KINDS, TIES,  # noqa: F401
                       Param, ParamError, as_strings, check, declarations, nmos_band, one_contact,
                       parse_int, parse_length, pmos_band, tie_min_length, um)


class PCellError(RuntimeError):
    """A PCell came out empty although its parameters passed check()."""


# PLACING

def create(layout, name, params):
    """Checks params with check(), then creates the PCell of library KW in layout and returns the
    cell. Raises ParamError with check()'s message, or PCellError if the cell came out empty."""
    from kw.pcells import library
    values = check(name, params)
    lib = library.register()
    strings = as_strings(name, values)
    library.clear_last_error()
    if layout is lib.layout():
        cell = layout.create_cell(name, strings)
    else:
        cell = layout.create_cell(name, library.LIB_NAME, strings)
    if cell is None:
        raise PCellError(f"library {library.LIB_NAME} has no PCell {name}")
    if cell.bbox().empty():
        said = library.last_error()
        raise PCellError(f"{name} came out empty" + (f": {said}" if said else ""))
    return cell
