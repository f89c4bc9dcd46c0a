from rioloop.views.handover import main

raise SystemExit(main())
