# A stand-in for `lasplit` in the Makefile's recipes (tests/test_cli.py): logs its
# arguments to $FAKE_LOG; `cells` is the real command ($FAKE_PYTHON -m lasplit), so the
# registry is the project's; `sim` exits $FAKE_RC; anything else exits 0.
echo "$*" >> "$FAKE_LOG"
case "$1" in
  cells) exec "$FAKE_PYTHON" -m lasplit "$@" ;;
  sim) exit "$FAKE_RC" ;;
esac
exit 0
