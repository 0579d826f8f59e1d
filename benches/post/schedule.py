"""Main bench schedule."""

from dataclasses import dataclass, field

US = 1e-6

BOLOMETERS = 4
SEARCH_STEPS = 10
SEL_LEAD = 25 * US
RESET = 15 * US
SUPP = 2 * US
SUPP_BEFORE_RESET_END = 3 * US
AZ_AFTER_RESET = 1 * US
STEP_INTEGRATION = 250 * US
STEP = 280 * US
CLK_AFTER_INTEGRATION = 0 * US
CLK_HIGH = 2 * US
DECIDE_AFTER_RESET_END = 255 * US
LOGIC_PERIOD = 10 * US
FRAME = 1000 * US
FRAME_SAMPLE_DELAY = 5 * US
READ = 30 * US
RESET_READ_AFTER_SAMPLE = 2 * US
IDLE = 3000 * US
SETTLE = 500 * US
SETUP_START = 20 * US
SETUP_SELECT = 80 * US
SETUP_HOLD_BEFORE_END = 5 * US
SETUP_PERIOD = 100 * US
EDGE = 10e-9


@dataclass
class Setup:
    """Bias set-up of one bolometer: selected alone, its offset tracking its voltage until the hold."""

    bolometer: int
    select: tuple
    track: tuple


@dataclass
class Frame:
    """One frame of one bolometer: dark or lit."""

    bolometer: int
    lit: bool
    select: tuple
    reset: tuple
    supp: tuple
    reset_read: tuple
    read: tuple
    first_sample: float
    last_sample: float


@dataclass
class Step:
    """One calibration step of the search."""

    bolometer: int
    index: int
    reset: tuple
    supp: tuple
    az: tuple
    clk: tuple
    decide: tuple
    cds_sample: float
    decision_sample: float


@dataclass
class Schedule:
    """Every strobe of the main bench, as (start, end) intervals in seconds."""

    setups: list = field(default_factory=list)
    steps: list = field(default_factory=list)
    clock: list = field(default_factory=list)
    frames: list = field(default_factory=list)
    searches: list = field(default_factory=list)
    starts: list = field(default_factory=list)
    end: float = 0.0


def grid(time):
    """Round a time up to the logic grid, so strobes sit between clock edges."""
    count = -(-round(time / US) // round(LOGIC_PERIOD / US))
    return count * LOGIC_PERIOD


def one_integration(begin):
    """Return reset, supp and the end of reset for a reset starting at begin."""
    reset = (begin, begin + RESET)
    supp_end = reset[1] - SUPP_BEFORE_RESET_END
    return reset, (supp_end - SUPP, supp_end)


def build():
    """Lay out the bias set-up in the settle time, the searches of all bolometers, then their frames."""
    schedule = Schedule()
    for bolometer in range(1, BOLOMETERS + 1):
        start = SETUP_START + (bolometer - 1) * SETUP_PERIOD
        select = (start, start + SETUP_SELECT)
        schedule.setups.append(Setup(bolometer, select, (start, select[1] - SETUP_HOLD_BEFORE_END)))
    if schedule.setups[-1].select[1] >= SETTLE:
        raise ValueError("the bias set-up runs past the settle time")
    time = SETTLE

    for bolometer in range(1, BOLOMETERS + 1):
        # search
        select_start = time
        schedule.starts.append((time + LOGIC_PERIOD, time + 2 * LOGIC_PERIOD))
        first_reset = select_start + SEL_LEAD - RESET
        for index in range(SEARCH_STEPS):
            begin = first_reset + index * STEP
            reset, supp = one_integration(begin)
            az = (begin, reset[1] + AZ_AFTER_RESET)
            clk_start = reset[1] + STEP_INTEGRATION + CLK_AFTER_INTEGRATION
            decide_start = reset[1] + DECIDE_AFTER_RESET_END
            schedule.steps.append(Step(
                bolometer, index, reset, supp, az,
                (clk_start, clk_start + CLK_HIGH),
                (decide_start, decide_start + LOGIC_PERIOD),
                az[1] + 1 * US, clk_start - 1 * US))
        search_end = first_reset + SEARCH_STEPS * STEP
        schedule.searches.append((bolometer, (select_start, search_end)))

        # Clock the logic only while it searches, because idle clock edges cost
        # simulation steps and the logic has nothing to do then.
        periods = round((search_end - select_start) / LOGIC_PERIOD) + 1
        schedule.clock += [(select_start + (number + 0.5) * LOGIC_PERIOD, select_start + (number + 1) * LOGIC_PERIOD)
                           for number in range(periods)]
        time = grid(search_end + IDLE)

        # dark then lit frame, each after an idle gap
        for lit in (False, True):
            reset, supp = one_integration(time + SEL_LEAD - RESET)
            first = reset[1] + FRAME_SAMPLE_DELAY
            last = first + FRAME
            # Read the column at the reset level as well, for the column's own double sample.
            reset_read = (reset[0], first + RESET_READ_AFTER_SAMPLE)
            read = (last - READ, last + 5 * US)
            select = (time, read[1])
            schedule.frames.append(Frame(bolometer, lit, select, reset, supp, reset_read, read, first, last))
            time = grid(read[1] + (IDLE if not lit else LOGIC_PERIOD))

    schedule.end = time + LOGIC_PERIOD
    return schedule
