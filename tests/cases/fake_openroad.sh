#!/bin/sh
# stands in for openroad: prints FAKE_OUTPUT, then sleeps FAKE_SLEEP seconds or exits with FAKE_EXIT
if [ -n "$FAKE_OUTPUT" ]; then
    cat "$FAKE_OUTPUT"
fi
if [ -n "$FAKE_ERROR" ]; then
    echo "$FAKE_ERROR"
fi
if [ -n "$FAKE_SLEEP" ]; then
    exec sleep "$FAKE_SLEEP"
fi
exit "${FAKE_EXIT:-0}"
