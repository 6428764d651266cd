"""The eight-tap voltage-controlled delay line: its cells, sizing and taps bench."""
