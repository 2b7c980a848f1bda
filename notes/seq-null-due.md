# seq: two nulls back to back

- Symptom: in seq_cases every idle refresh ran two null frames in a row, then two words.
- Cause: the frame boundary that ends a null read the null's age before it was cleared, so the null was
  still due when the next frame was chosen. The same held for a word and its refresh, and for the first
  null, which was not yet valid at that boundary.
- Fix: a frame that ends at the boundary counts as done there (null_ready, and null_due and refresh_due
  masked by frame_done).
