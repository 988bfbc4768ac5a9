"""The one base of every refusal of bad input (a rule table, a PCell parameter, a schematic, a
description, a cell that cannot be built as described): the command line reports it as
`error: ...` with a non-zero exit."""


class InputError(ValueError):
    """Bad input, named by its rule and limit."""
