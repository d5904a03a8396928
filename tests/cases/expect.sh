# Checks of the probe cases, which set scratch and failures before they source this file

# Compare a command's output with the expected text
expect_output() {
  local name=$1 expected=$2
  shift 2
  local actual
  if actual=$("$@" 2> "$scratch/stderr") && [ "$actual" = "$expected" ]; then
    echo "PASS $name"
  else
    echo "FAIL $name: got '$actual', expected '$expected'"
    cat "$scratch/stderr"
    failures=$((failures + 1))
  fi
}

# A command that must fail
expect_failure() {
  local name=$1
  shift
  if "$@" > /dev/null 2>&1; then
    echo "FAIL $name: it succeeded"
    failures=$((failures + 1))
  else
    echo "PASS $name: it failed"
  fi
}
