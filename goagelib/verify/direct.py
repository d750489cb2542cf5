# Start of the own checks' direct runs

from goagelib.char import history

# Place the direct runs' write steps later and twice as far apart as the
# characterizer's, so that their decks and prologues differ from the ones
# they check. The start step and its time before the event stay those of
# the history that the table claims.
SPACING = (0.3e-9, 2 * history.STAGE)


def history_text(histories):
    """Words that name the histories of a table's runs."""
    names = sorted(set(histories), key=history.HISTORIES.index)
    return "history " + " and ".join(names)
