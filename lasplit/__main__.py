from lasplit.cli import main

raise SystemExit(main())
