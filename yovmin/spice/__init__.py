"""ngspice decks (templates filled strictly), one session per job, results cached by deck text."""
