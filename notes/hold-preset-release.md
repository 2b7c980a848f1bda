# hold: the first word carried the preset's switch charge

- Symptom: in the hold bench the first word after the preset held 3.7 mV more error than the words after
  it, and the error stayed until the next null replaced null 1.
- Cause: the preset switches opened at the flip to word 1 and null 1. Their channel charge reached g just
  as null 1 joined it, so null 1 kept it.
- Fix: the preset opens as the first word frame starts, with word 0 and null 0 still in the feedback.
  Its charge moves the preset by a few mV for one frame and leaves with word 0 and null 0 at the flip.
