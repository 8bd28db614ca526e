from firsigma.scrambler import LFSR_SEED, RESET_THERM, Scrambler, butterfly, lfsr_advance, lfsr_step


def test_butterfly_stages_in_order():
    assert butterfly(0b0000_0001, 0b0000_0000_0001) == 0b0001_0000
    assert butterfly(0b0000_0001, 0b0000_0100_0001) == 0b0100_0000
    assert butterfly(0b0000_0001, 0b1000_0100_0001) == 0b1000_0000
    assert butterfly(0b0000_0011, 0b1111_1111_1111) == 0b1100_0000


def test_lfsr_feedback_and_twelve_steps():
    assert lfsr_step(1 << 30) == 1
    assert lfsr_step(1 << 27) == (1 << 28) | 1
    state = LFSR_SEED
    for _ in range(12):
        state = lfsr_step(state)
    assert lfsr_advance(LFSR_SEED) == state != LFSR_SEED


def test_select_follows_the_falling_edge_only():
    scrambler = Scrambler()
    assert scrambler.select == butterfly(RESET_THERM, LFSR_SEED & 0xFFF)
    scrambler.fall(0x7F)
    first = lfsr_advance(LFSR_SEED)
    assert scrambler.select == butterfly(0x7F, first & 0xFFF)
    assert bin(scrambler.select).count("1") == 7
    scrambler.fall(0x01)
    assert scrambler.select == butterfly(0x01, lfsr_advance(first) & 0xFFF)
    scrambler.reset()
    assert (scrambler.state, scrambler.held) == (LFSR_SEED, RESET_THERM)


def test_a_zero_lfsr_steps_on_from_the_seed_as_after_a_reset():
    unreset, reset = Scrambler(), Scrambler()
    unreset.start_unreset()
    assert (unreset.state, unreset.held) == (0, 0)
    assert lfsr_advance(0) == 0                      # the bare LFSR would stay at zero
    for therm in (0x0F, 0x03, 0x7F):
        unreset.fall(therm)
        reset.fall(therm)
        assert (unreset.state, unreset.select) == (reset.state, reset.select)
    assert unreset.state not in (0, LFSR_SEED)
