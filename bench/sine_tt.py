#!/usr/bin/env python3
"""SNDR of the decimated words of a whole-circuit sine conversion."""

import sys

import chip_waves
from ikaringmod import measure, waves

TONE = 500e3
WORD_RATE = 250e6 / 64
MIN_WORDS = 32


def main():
    folder = chip_waves.run_dir()
    try:
        run = chip_waves.read_chip(folder / "sine_tt.txt", chip_waves.supply())
        words, _ = chip_waves.valid_words(run)
        if words.size < MIN_WORDS:
            raise measure.MeasureError(f"{words.size} valid words, need {MIN_WORDS}")
        fit = measure.sine_fit(words, TONE, WORD_RATE)
    except (measure.MeasureError, waves.WaveError) as error:
        sys.exit(f"sine_tt: {error}")

    print("words: " + " ".join(str(word) for word in words))
    print(f"word_count = {words.size}")
    print(f"amplitude_counts = {fit.amplitude:.1f}")
    print(f"sndr_db = {fit.sndr_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
