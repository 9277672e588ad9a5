#!/usr/bin/env python3
"""Wake-up time, first-word error and unknowns of a whole-circuit wake-up run."""

import sys

import chip_waves
from ikaringmod import measure, waves

# the last 48 sliding windows (192 ns) set the settled advance
SETTLED_WINDOWS = 48
# the first valid word against the word after it
SETTLED_WORDS = 1


def main():
    folder = chip_waves.run_dir()
    try:
        run = chip_waves.read_chip(folder / "wakeup.txt", chip_waves.supply())
        woke = measure.wake_up(run.advance, run.edges, run.enable_time, SETTLED_WINDOWS)
        words, _ = chip_waves.valid_words(run)
        first_error = measure.first_word_error(words, SETTLED_WORDS)
    except (measure.MeasureError, waves.WaveError) as error:
        sys.exit(f"wakeup: {error}")

    print(f"wake_ns = {woke.wake_up_ns:.1f}")
    print(f"first_word_error_pct = {first_error:.3f}")
    print(f"settled_advance = {woke.settled / measure.WINDOW_LENGTH:.4f}")
    print(f"first_word = {words[0]}")
    print(f"valid_words = {words.size}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
