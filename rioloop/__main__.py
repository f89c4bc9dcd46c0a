from rioloop.cli import main

raise SystemExit(main())
