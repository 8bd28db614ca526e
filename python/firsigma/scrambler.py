"""Reference model of the DAC element scrambler, written from its equations.

The LFSR is x^31 + x^28 + 1 in Fibonacci form, advanced twelve steps a clock.
Its low twelve bits drive three butterfly stages (element distance 4, 2, 1),
four swap cells each. Here the butterfly is built as a permutation of element
indices, not as the mux tree of the RTL, so the two are written independently.
"""

LFSR_SEED = 0x2A5F0C3B
LFSR_BITS = 31
STEPS_PER_CLOCK = 12
ELEMENTS = 8
RESET_THERM = 0x0F                 # four elements, mid scale


def lfsr_step(state: int) -> int:
    feedback = ((state >> 30) ^ (state >> 27)) & 1
    return ((state << 1) | feedback) & ((1 << LFSR_BITS) - 1)


def lfsr_advance(state: int) -> int:
    for _ in range(STEPS_PER_CLOCK):
        state = lfsr_step(state)
    return state


def stage_swaps(control: int):
    """Swap pairs of each stage, in the order they are applied."""
    stages = []
    for stage, distance in enumerate((4, 2, 1)):
        low_indices = [i for i in range(ELEMENTS) if not i & distance]
        pairs = []
        for cell, low in enumerate(low_indices):
            if control >> (4 * stage + cell) & 1:
                pairs.append((low, low + distance))
        stages.append(pairs)
    return stages


def butterfly(therm: int, control: int) -> int:
    """Element selection word for a thermometer word and twelve control bits."""
    bits = [(therm >> i) & 1 for i in range(ELEMENTS)]
    for pairs in stage_swaps(control):
        for low, high in pairs:
            bits[low], bits[high] = bits[high], bits[low]
    return sum(bit << i for i, bit in enumerate(bits))


class Scrambler:
    """Cycle model of the registers.

    Each falling clock edge out of reset holds the thermometer word and moves
    the LFSR on, and sel is the butterfly of the two, so sel changes only at
    that edge. Reset holds the mid-scale word and the seed. start_unreset() is the
    simulation model's power-up: every flop at zero and no reset edge.
    """

    def __init__(self, seed: int = LFSR_SEED):
        self.seed = seed
        self.reset()

    def reset(self) -> None:
        self.state = self.seed
        self.held = RESET_THERM

    def start_unreset(self) -> None:
        self.state = 0
        self.held = 0

    def fall(self, therm: int) -> None:
        # a zero LFSR never leaves zero, so it steps on from the seed
        self.state = lfsr_advance(self.state or self.seed)
        self.held = therm

    @property
    def select(self) -> int:
        return butterfly(self.held, self.state & 0xFFF)
