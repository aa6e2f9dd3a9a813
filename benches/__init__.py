"""Measurement scripts of the thermosensor benches, the model's fit and the constants' generators."""
