# CI failing on an open sign-off

## Symptom
`bash .ci/run` printed SIGNOFF OPEN from `signoff run` and then exited with status 1, naming the same verdict as the reason.

## Cause
The script compared the whole last line of the sign-off log with the bare words SIGNOFF PASS and SIGNOFF OPEN. The last line goes on after the verdict (the design name and a summary of the checks), so it never matched and every verdict counted as a failure.

## Fix
The script now matches the verdict as the start of the last line (SIGNOFF PASS or SIGNOFF OPEN, alone or followed by a space and anything), and any other line, such as SIGNOFF FAIL or an error, still fails CI.
