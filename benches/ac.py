from circuit import emit_response, main, pick, sweep_codes


def bench():
    responses = sweep_codes("ac")
    emit_response(*responses[pick(responses)])


if __name__ == "__main__":
    main(bench)
