"""Settling run with the behavioural oscillator and divider fitted at this corner."""

from haytank.loop_bench import entry

if __name__ == "__main__":
    entry(behavioural=True)
