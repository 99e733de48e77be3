"""A part on the tester: the model with one mismatch sample's parameters at 27 C and 1.8 V, read through
the ones count of each window."""
from charge import TESTER_DECK, TRIM_TEMP, TRIM_VDD
from model_params import add_charges, blocks
from model_run import run_model
from spice import BenchError
from tester.trim import SETTLE, WINDOW, Reading, TrimError, trim

SEED = 1


class ModelPart:
    """read(current, code) gives zanscr_counter's DONE and COUNT one clock after a window of 65,536
    clocks (a START with WINDOW = 65,535 after the settle), on the model's stream. The code's charges
    are measured on the tester's charge deck the first time the code is set."""

    def __init__(self, where):
        self.where = where
        self.parameters = blocks(where, TRIM_VDD, TRIM_TEMP)
        self.codes = set()

    def read(self, current, code):
        if code not in self.codes:
            add_charges(self.where, self.parameters, [code], TRIM_VDD, TRIM_TEMP, TESTER_DECK)
            self.codes.add(code)
        label = f"tester_{code}_{'plus' if current > 0 else 'minus'}"
        run_model(self.where.folder, self.parameters, current, code, WINDOW, settle=SETTLE, noise=True, seed=SEED,
                  label=label)
        done, count = (run_model.reading[name] for name in ("done", "count"))
        done = {"1": True, "0": False}.get(done, done)
        return Reading(code, current, int(count) if count.isdigit() else count, WINDOW, done)


def tester_code(where):
    """The tester's code for this part, and the procedure's result."""
    part = ModelPart(where)
    try:
        result = trim(part.read)
    except TrimError as error:
        raise BenchError(f"the tester's procedure failed: {error}") from None
    return result.code, result
